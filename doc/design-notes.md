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
