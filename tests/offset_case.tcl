# The offset search must return a known 3 mV source in series with INP within
# 0.1 mV, as the difference between the plain and the loaded channel at tt.

file delete -force build/offset_case
set text [exec signoff sim signoff/nectime.toml offset offset_known --corner tt --samples 0 -j 2 \
    --out build/offset_case 2>@1]

proc offset_of {text bench} {
    if {![regexp -line "^$bench tt: .*vos_mv=(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "no offset from bench $bench:\n$text"
    }
    return $value
}

set plain [offset_of $text offset]
set loaded [offset_of $text offset_known]
set shift [expr {$loaded - $plain}]
puts [format "plain %.4f mV, with the 3 mV source %.4f mV, shift %.4f mV" $plain $loaded $shift]
if {abs($shift - 3.0) > 0.1} {
    puts "FAIL: the search moved by [format %.4f $shift] mV, not 3 mV"
    exit 1
}
puts "offset search returned the known source"
