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
