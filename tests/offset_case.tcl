# The offset search must return a known 3 mV source in series with INP within
# 0.1 mV, as the difference between the plain and the loaded channel at tt.

proc offset_of {bench} {
    set folder build/offset_case/$bench
    set text [exec signoff sim signoff/nectime.toml $bench --corner tt --samples 0 --out $folder 2>@1]
    if {![regexp -line "^$bench tt: .*vos_mv=(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "no offset from bench $bench:\n$text"
    }
    return $value
}

set plain [offset_of offset]
set loaded [offset_of offset_known]
set shift [expr {$loaded - $plain}]
puts [format "plain %.4f mV, with the 3 mV source %.4f mV, shift %.4f mV" $plain $loaded $shift]
if {abs($shift - 3.0) > 0.1} {
    puts "FAIL: the search moved by [format %.4f $shift] mV, not 3 mV"
    exit 1
}
puts "offset search returned the known source"
