# Design notes

## VALID from two parity flops came out inverted

The first idea for VALID was two parity flops, one toggled by CLK and one by TEND, both reset to 0, with VALID high when they were equal. We ran it in enc_cosim on a copy of the encoder. There, where reset is released between the first CLK rise and its TEND, VALID was low while each new code was out and high while the old code held (11 of the 17 checks wrong). The missing TEND in cycle 4 then turned it the right way round again, so its sense depended on the history since reset.

The cause is that each flop counts its own edges, and VALID is only right while the two counts stay in step. A reset release between CLK and TEND, or one lost TEND, puts them out of step for good.

We now clock `loaded` with TEND and load it with the inverse of `cleared`, and clock `cleared` with CLK and load it with `loaded`. VALID is `loaded ^ cleared`. After a CLK rise the two are equal and after a TEND they differ, whatever came before, so VALID can never be left inverted. enc_cosim keeps both cases.

## vlnggen reported success on a failed build

The d_cosim library build printed no error and returned 0 after Verilator had stopped on a fault in the source. With `.sv` sources the library was also named `.so`.

ngspice's vlnggen script quits with status 0 on every error, and it takes the library name from a source ending in `.v` only.

The `cosim` target in mk/cosim.mk runs vlnggen in a scratch folder, fails with the log printed when no library comes out, and moves the library to build/cosim/nectime_cosim.so. We checked it with a syntax error in a copy of the encoder.

## Comment read as a Verilator directive

A comment in the wrapper that began with the word "Verilator" stopped the build with BADVLTPRAGMA, because Verilator takes a comment starting with its own name as a directive. The comment was reworded.

## d_cosim found no library in a hand run

The committed encoder.inc names the library through `$ROOT`, which only the sign-off tool fills in. A plain `ngspice -b benches/enc_cosim.sp` cannot load it and prints `enc_errors = 14`. For a hand run we write a copy of encoder.inc with the path filled in into the run folder (build/encrun), where ngspice finds it before the one beside the deck.

## Comparator decided +50 mV the wrong way

With a 4 um stage-1 tail and three tail units in stage 2, comp_tau at tt gave the wrong sign in nine of twelve cycles, +50 mV included. DIP and DIN both reached ground about 150 ps after CLK, before the current-limited latch had lifted its outputs off ground. The DI difference was gone by the time the latch had gain, and the faster falling DI node had coupled its output down through the reset device's gate-drain capacitance, which favours the wrong side.

We cut the stage-1 tail to 1.5 um and kept four tail units, so DIP and DIN still differ when the outputs start to rise. All 24 decided cycles over the four corners now have the right sign. The sign margin of this mechanism has not been swept yet. The offset and sign benches should cover it.

## Done detector pushed current into the losing output

A first detector sensed the split with an NMOS whose source sat on the other latch output. It draws nothing with the pair at mid-rail, but while the pair splits it feeds current from VDD into the losing output. With the 30 uA latch tail that current was enough to reverse decisions.

The detector now looks at the outputs through gates only.

## Stacked detector inputs gave the latch a memory

The high-side inverters first used two stacked NMOS. The stack node floats while its output is low and kept about 45 mV from the previous decision. The detector's input capacitance then differed between OUTP and OUTN, so a zero-input cycle always followed the previous sign, and an input of +0.2 mV could not overcome it.

A single short NMOS now limits the current instead, because its threshold (about 0.5 V) sits above the latch's metastable common mode. In the split gate, the PMOS gated by a latch output now has its source on VDD, so its gate load is the same in every cycle. After both changes the zero-input cycle follows an input of +50 uV. What is left is the microvolt settling of the bench's 1 kOhm inputs.

## Delay line tap at 200 ps with the starvers beside the output

The first tap had its starving devices between the switches and the output, so that no pre-discharged node sat next to the output. In a six-tap scratch run at tt the tap took about 200 ps. The PMOS starver (w=8u l=1u) stays in its linear region while its switch is off, so its whole channel charge (about 40 fF) hangs on the output and must be removed through the NMOS starver.

The starvers now sit at the rails with the switches next to the output, and the tap is skewed for the rising wavefront (strong switch NMOS and static PMOS). The tap is 52 ps at tt in dline_td.

## Delay line reset took 6 ns at ss_cold

With the line cleared by the falling edge rippling back through the line (26 taps then), dline_td gave a return of 3.6 ns at tt and 6.1 ns at ss_cold, past the 5 ns reset phase. Each tap's falling edge runs on the weak devices of a tap skewed for the rise, at about 130 ps a tap.

Every tap now has a reset PMOS on its starved node, driven by a buffered copy of CLK, so the whole line clears at once. The return is 0.67 ns at tt and 1.1 ns at ss_cold.

## Parallel reset fought the starvers

The first parallel reset (a 0.3 um PMOS on each starved node) did not win against the 80 uA NMOS starvers while the tap inputs were still high. All taps sat at mid-rail together and the line drew 313 uW at tt. A 1 um PMOS won but still drew 3.5 mA for about 200 ps at every reset.

The NMOS starvers now share a source node (VSSL) with a 20 um footer gated by the reset, so the pull-down path is open during CLK low and a 0.4 um reset PMOS clears the taps without a fight.

## Floating footer node pulled VBN down

With the footer off, VSSL floated up to about 0.12 V. At CLK rise the footer pulled it down and the step coupled through the starvers' 1 pF of gate into VBN, whose 0.6 pF decoupling could not hold it. t_d at ss_cold went from 82 ps to 117 ps.

A 0.3 um NMOS keeper with its gate at VDD now bleeds VSSL to VSS during CLK low. t_d at ss_cold is back to 82 ps.

## Open: t_d follows IREF only weakly

In a scratch run of six taps at tt, doubling IREF shortened t_d by only 4 %. When a switch turns on, the starved node discharges first into the small node between switch and starver, and the static stage adds a fixed delay. t_d therefore moves with process and supply like an inverter chain (35 ps at ff_cold, 82 ps at ss_hot and ss_cold). The tau/t_d window has to be checked with the comparator at every corner, and a tap that is more current-limited will cost speed at tt.

## Open: delay line power over its plan

dline_td gives 150 uW for the line at tt (IREF and the replica included) and 34 uW for the capture latches, against 50 uW and 20 uW planned. About 28 uW is the three bias branches. Most of the rest is charge. Each of the 16 tap outputs carries a latch input and 5 fF of wire, each of the 24 taps has about 10 fF of its own, and all of it is charged once a cycle. The parallel reset adds crowbar current on top.

## Offset search off by 0.2 mV with a coarse time step

The search against a known 3 mV source in series with INP moved by 3.22 mV instead of 3 mV. Each step of the search was a transient with a largest time step of 100 ps. The step sequence then differed with the input, and the integration error of the stage-1 outputs shifted the decision by about 0.2 mV. The search transients now run with a largest step of 10 ps, and the same test returned 2.998 mV. The long channel transients keep 100 ps, because they judge signs at 5 mV and codes, where 0.2 mV does not matter.

## Sweep search ran on the first sweep error

The sweep's search runs before the first CLK fall, where the error source still holds its first value. With the sweep starting at +50 mV, the search would have looked for the trip point 50 mV away, outside its range. The sweep stimulus now begins with one cycle at zero error, in which the search runs, and that cycle is not judged.
