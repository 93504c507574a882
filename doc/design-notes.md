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

## tau/t_d fell below 1.8 against the reworked line

With the reworked delay line (t_d of 52 ps at tt, 82 ps at ss_hot and ss_cold, 35 ps at ff_cold), the first-cut comparator gave tau/t_d of 1.72 at tt, 1.79 at ss_hot, 1.76 at ss_cold and 1.80 at ff_cold. The latch load had been sized against a 40 ps tap.

The ratio was nearly the same at every corner, so only the load had to grow. The two cap_cmim on OUTP and OUTN went from 2.5 um to 3.9 um square (about 9 fF to 23 fF). comp_tau now gives tau of 112, 189, 185 and 78 ps, which is a ratio of 2.15, 2.30, 2.25 and 2.22 against the same line figures.

## Stage-2 headroom at 1.08 V was left as it is

At 1.08 V the VBL units leave saturation while the latch sits near mid-rail. In the zero cycle comp_tau reads 32 uA of the 40 uA tail at ss_cold and 34 uA at ss_hot. We tried two ways to win the current back, and both moved tau away from the line.

- A two-unit tail without the extra load keeps its current at 1.08 V. The ratio then ran from 1.61 (ss_cold) to 2.43 (ff_cold).
- Latch PMOS twice as wide (8 um, ng=4) barely moved the tail current (32.4 uA) but cut tau at ss_cold from 185 ps to 149 ps, a ratio of 1.81 there against 1.99 at tt.

The line's tap slows at low supply and high threshold like a logic gate, while a latch on a fixed current does not. The current lost at 1.08 V is what makes the latch follow, so the tail units and the latch devices are unchanged.

## Comparator power stays above its plan

comp_tau gives 43.5 uW over the mixed cycles and 49.1 uW over the zero cycles at tt, against 35 uW planned. A run with the supplies split by block gave this breakdown at tt.

| Part | Mixed (uW) | Zero (uW) |
|---|---|---|
| Clock buffer | 3.6 | 3.6 |
| Stage-1 precharge | 28.8 | 28.8 |
| Stage-2 tail | 11.1 | 16.8 |

Most of the stage-1 figure is the inversion charge of the input pair. Each reset returns it into DIP and DIN through the precharge devices. A pair of half the area gave 15.4 uW instead of 28.8 uW, so about 20 uW is tied to the 22 um^2 a side that offset needs. The same area at L of 1 um (w=2.2u units) saves 3 uW (40.4 and 46.5 uW) for 80 ps more t_0. It was not taken, because the line's launch replica copies stage 1 and the offset and noise benches have not been run on it.

The clock buffer was halved, which took it from 5.1 uW to 3.6 uW. The tail figure is the charge of the winning output and LAT plus the tail current until the decision, which comes about 3 ns into a zero cycle.

## DONE tree sized for 70 fF

With the DONE load cut to 45 fF, the first-cut detector still drew 20 uW at tt, and its last two stages took 14 uW of it. Their own gates and drains were larger than the load.

Both stages are now skewed for the rising DONE, with a 3 um PMOS and a 1 um NMOS last. The high-side inverters were narrowed as well, because they draw crowbar current while the latch sits near mid-rail (3.5 uW over the zero cycles, now 2.6 uW). The detector draws 12.6 uW mixed and 12.9 uW at zero input at tt, and t_done is 97 ps at tt and 376 ps at ss_cold.

## Hand copies of a run deck ran at 1.2 V

A copy of run.sp with other cells gave ss and ff figures at 1.2 V. The sign-off tool sets the corner's vdd with a .param after the deck's own `.param vdd=1.2`, and the last definition wins. A hand copy must keep that closing line.

## Launch replica copied stage 1 only

The first-cut replica copied stage 1 alone and launched the line 446 ps after CLK at tt. Against the current comparator the track bench put 50 mV at tap 15 or 16 and 1 mV past tap 16. The latch outputs start at ground and only the stage-2 tail lifts them to the metastable common mode, so about 0.7 ns of every decision is that common-mode rise, and a stage-1 replica does not see it.

The replica is now one side of the comparator at half scale: five pair units on a 0.375 um tail, one VBL unit with a 1 um switch, the latch devices diode-connected (with equal inputs the cross-coupled pair is a diode pair), a reset NMOS gated by the replica's stage-1 output and one output load device, XCROUT. A sense NMOS at the latch NMOS length and a fortieth of its current density trips below the metastable point, and LAUNCH then holds SENSE low until reset. The replica tail switch opens again once SENSE has fallen, so the replica does not draw its 10 uA to the end of the phase. In a scratch run beside the comparator at tt and at ss_cold, the replica's stage-1 output fell with DIP and DIN within 0.1 V, and its stage-2 output rose about 1.5 times faster than the latch common mode.

track at tt now launches at 1.38 ns and puts 50 mV at tap 3 and 1 mV at tap 11. ss_hot gives taps 2 and 11.

## Open: launch late at ss_cold and early at ff_cold

The replica output approaches its metastable level slowly, and near it the sense NMOS carries only a few uA, so SENSE takes up to 1 ns to fall. At ss_cold (1.08 V, where the VBL units also leave saturation) track launches at 2.52 ns against a 50 mV decision at 1.92 ns, so every error of 5 mV and more reads 0 taps. At ff_cold the launch is at 1.14 ns against 1.39 ns, and the taps for 50 mV and 1 mV are 6 and 14. A trip on the steep part of the rise with a faster detector was tried next; see the two notes that follow.

## Delay line power

The first cut drew 150 uW at tt in dline_td. A split of the line's supply in a scratch copy of the bench showed where it went, and the second cut takes 90 uW.

| Part | Second cut at tt (uW) |
|---|---|
| IREF diode and VBL branch | 23.8 |
| Launch replica and trip detector | 13.0 |
| 22 taps | 42.8 |
| Reset driver and TEND | 10.7 |

These changes made up the difference:

- The VBP branch and the PMOS starvers went, because the parallel reset already clears MID (3.6 uW).
- The shared footer on VSSL hid a reset crowbar. With the footer off, each reset PMOS charged VSSL (to 0.34 V) through every tap whose input was still high, so MID took 300 ps to rise while each output inverter conducted. The taps drew about 1 mA for 300 ps, 290 fC a cycle. Each tap now has its own reset switch (XMNR) in the pull-down, so MID rises alone, and the taps draw 127 fC in reset. VSSL, its footer and its keeper are gone.
- The side pair was replaced by one inverter on MID, so each tap drives its latch and wire through one stage instead of two.
- The guard taps went from six to four. TEND comes 0.44 ns after tap 16 at ss_cold, against 0.36 ns needed.

The line is still 20 uW over the 70 uW aimed at. The reset driver carries 22 reset pairs (about 50 fF) every cycle, and the tap pins carry 16 latch inputs and 80 fF of wire.

## Tap driving its latch directly was too slow

With the side pair removed and the tap output driving the next tap, the latch and 5 fF of wire, t_d was 82 ps at tt. The output inverter then drives about 10 fF, and the slow edge slows the next tap's switch too. A second inverter on MID now drives the tap pin, and the chain output carries only the next tap. Widening the switches to 0.8 um and the VBN device to 12 um brought t_d to 59 ps at tt.

## Open: t_d over 85 ps at ss

dline_td gives t_d of 59, 94, 96 and 39 ps at tt, ss_hot, ss_cold and ff_cold. The pull-down runs through two series switches and the VBN device, none of them in saturation, so the tap behaves like a logic gate over the corners. Widening the switches beyond 0.8 um did not help, because their own drain and gate load grew with them.

## Capture latch gates only the rising tap edge

A tap falls only when the line is cleared, after TEND has loaded the code, so the latch's pull-up of XB needs no clock. The latch is now a jam latch with a long, weak keeper, and DONE drives one small inverter a bit (about 1.5 fF).

dline_td had DONE falling 50 ps after CLK. Every latch past the capture point then followed its still-high tap once more, which cost 340 fC in that cycle. In the channel DONE falls about 1 ns after CLK, after the taps have cleared (0.54 ns), so the bench now does the same. The latches draw 41 uW in a cycle in which all 16 follow their taps and 16 uW in a cycle that captures five, 28 uW over the two. D to Q is 107 ps at tt, longer than one tap, and it takes from the Q16 margin before TEND (0.15 ns at tt in track).

## Offset search ran out of range

The first mismatch run at tt gave trip points of -8.7 and +7.4 mV in two samples and failed the checks of most others, because their trip points lay outside the search range of +-10 mV, so both checks decided the same way. We widened the search to +-40 mV in 13 steps, and the next mismatch run at tt still had 5 of 28 samples at or past 40 mV. It now covers +-150 mV in 15 steps (a final step of 9 uV). The offset itself is far above its budget; see the next note.

## Launch trip moved to a PMOS pair

The sense NMOS tripped when the replica's latch NMOS carried about a fortieth of its final current. At ss_cold that point lies within 50 mV of the level where ROUT flattens, and the few uA of sense current took about 1 ns to pull SENSE down. The LAUNCH inverter was also skewed the wrong way (1 um NMOS against a 0.3 um PMOS), so SENSE had to fall well below mid-rail before LAUNCH moved.

We compared three detectors in scratch copies of the track deck (three cycles at 10, 50 and 1 mV):

- An NMOS sense with a 10 uA pull-up that LAUNCH switches off. It launched later at ss_cold (3.1 ns), because the replica latch NMOS carries less current there.
- An NMOS sense into a PMOS mirror against a small sink. ss_cold launched at 2.0 ns against 1.18 ns at tt, and the sink current barely moved either.
- A PMOS pair that compares ROUT with a fixed level. It gave the closest spread of launch times over the corners and is now in the line.

The pair's tail is two VBL units, and it is switched off at launch together with the replica tail, which now follows LAUNCHB instead of SENSE. Its level is a sixth of VDD from an rppd divider (about 0.2 V at tt). A level made from 2 uA into a resistor moved the wrong way with the resistor corners, and a divider clocked from CKD kicked the level so that ff_cold launched at 0.4 ns. The LAUNCH inverter now has a 0.6 um PMOS and a 0.15 um NMOS. XCROUT went from 1 um to 3.7 um square (about 20 fF), which puts the tt launch back at tap 3.

| Corner | Launch (ps) | tdec50 (ps) | 50 mV tap | 1 mV tap | Launch before (ps) | Taps before |
|---|---|---|---|---|---|---|
| tt | 1414 | 1627 | 3 | 11 | 1380 | 3, 11 |
| ss_hot | 1830 | 2045 | 2 | 11 | 1810 | 2, 11 |
| ss_cold | 1891 | 1963 | 0 | 10 | 2527 | 0, 3 |
| ff_cold | 1170 | 1437 | 7 | 14 | 1134 | 6, 14 |

The divider draws 2 uA at all times and the pair about 20 uA until launch. We estimate 5 uW more than the NMOS sense at tt, but the power bench was not run.

## Open: launch spread at ss_cold and ff_cold

The launch still comes 72 ps after the 50 mV decision at ss_cold, so 50 mV reads 0 taps there, and ff_cold puts 50 mV at tap 7. Relative to tt the launch moves by 1.34 at ss_cold and 0.83 at ff_cold, where the decision times call for about 1.26 and 0.90. The ratios stayed close to these values for every trip level and XCROUT size we tried, so a different size alone will not close the gap. With tt held at tap 3, ss_cold cannot reach tap 1. A smaller XCROUT would move tt to tap 4 before ss_cold reaches tap 1.

## Sweep reads a trip point about 2 mV off in steady operation

The sweep at tt (commit f0c4f5c, `signoff sim signoff/nectime.toml sweep --corner tt`) found its trip point at +0.08 mV, then read +1, +1.3 and +1.7 mV from it as negative, and gave the negative side one to seven codes more than the positive side at the same error. So in continuous operation the channel trips about 2 mV above the point that the search found. The search runs each step as one clock cycle from the operating point, while the sweep runs 33 cycles back to back, so a shift that builds up over cycles (the replica's kick on its V_REF filter, which settles with a time constant of about 7 ns, is the first suspect) is not seen by the search. It has not been traced yet. The fix is to run each search step over several cycles and read the last one, which costs about four times the offset bench's CPU time, or to remove the cause. The sweep row stays open until then.

## Offset sigma about ten times its budget

The mismatch run at tt in the CI run of commit f0c4f5c gave trip points from -29 to +40 mV in 23 samples, and 5 more lay past the +-40 mV search range, so the sigma is about 20 mV against 2.5 mV. The input pair (22 um^2 a side) alone would give about 1.2 mV, so the offset comes from later in the chain. Our reading, not yet shown by a run that switches mismatch off block by block, is that stage 1 has almost no gain by the time stage 2 takes over (it integrates for about 140 ps, and at first cut its outputs reached ground before the latch had gain), so the threshold mismatch of the 0.5 um^2 stage-2 devices at L = 0.13 to 0.25 um reaches the input nearly undivided. The fix is more stage-1 gain (a longer integration on larger stage-1 output capacitance, which also lowers the noise) and longer stage-2 devices, at the cost of power and t_0. Both tracking and the launch replica must then be retuned.

## Drawn blocks: first DRC runs of the row builder

The comparator and the done detector are drawn by layout/lib.tcl, which places the kit's generated devices in two rows, takes every terminal that is not on a rail to a Metal3 track in the channel between the rows on a Metal2 riser, and joins stacked parts with Metal4 straps. Its first runs on the done detector (`signoff run signoff/nectime_done.toml`) found these faults, each mended in the builder:

- Metal1 notches (M1.b). A 0.2 um gate stub between the generator's gate pad and a via patch left 0.12 um notches beside it, and a rail link 0.02 um beside its own contact left another. The stub is now as wide as the via patch, and the rail link starts at the contact.
- Via enclosure (V1.c, V1.c1). Magic's via1 area of 0.2 um left 0.005 um of metal around the 0.19 um cut against the deck's 0.01 um. Every via now gets its own patches, 0.01 um on all sides and 0.06 um at the ends along its wire.
- Risers meeting end to end (M2.b). A riser from the upper row and one from the lower row at the same x, ending on tracks 0.5 um apart, left 0.19 um between their via patches. The track pitch is now 0.55 um.
- Least area (M2.d, M3.d). Tracks and risers of nets that meet at one column were shorter than 0.144 um^2. Tracks are at least 0.8 um long and risers at least 0.7 um.
- A stale cell. Magic loaded the cell saved by the previous run and drew the new one over it, which showed as shorts between every port and VDD. The builder deletes the old cell first.
- Tie contacts laid over each other (CntB.a1, CntB.b). Stacked parts first overlapped their rails, so the contact arrays of two cells merged into bars. Parts now abut, and their rail ties run the full rail height so that abutting ties merge into one diffusion (Act.b).
- A VSS split. The two rows of the comparator's input pair are two parts that meet at their channels, so the lower part's VSS rail reached the rest only through the substrate, and LVS refused it. Rails of one net in parts that do not touch are now joined by a Metal1 strap on the left.

## Done detector slower when drawn

The done detector as drawn (23.6 um x 10.1 um) is slower than its schematic, because its internal nets carry the channel's wiring. The done bench (benches/done.sp, DONE at VDD/2 after the winning output crosses VDD/2, 45 fF load) gave these figures, schematic from `signoff sim signoff/nectime_done.toml done --schematic` and extracted from `signoff run signoff/nectime_done.toml`, on the tree of commit a635423:

| Corner | Schematic (ps) | Extracted (ps) |
|---|---|---|
| tt | 229 | 320 |
| ss_hot | 350 | 496 |
| ss_cold | 356 | 507 |
| ff_cold | 156 | 214 |

The extraction puts about 11 fF on SPLIT and 7 to 8 fF on HIP and HIN, against a few fF of device capacitance in the schematic. A first column order with one track a net gave 630 ps at ss_cold; ordering the columns to shorten HIP, HIN, SPLIT and DONEB gave 581 ps, and sharing tracks between nets whose spans do not meet gave 507 ps. The extra delay matters twice in the channel. It adds to the latency, and it appears in the comparator's path but not in the launch replica's own detector copy while the line is schematic, so it shifts every code by about 1.7 tap delays at tt. The replica's detector copy must therefore carry the same wiring, either drawn alike or with wire estimates taken from this extraction, before the channel benches use the drawn detector.

## Capture latches that hold in an undecided cycle

The first-cut latches were transparent while DONE was low, so in a zero-input cycle all 16 followed their taps up and down (41 uW at tt). Each latch is now cleared while DONE is low and can only be set, by a tap that is high during STROBE. STROBE is a pulse of about 165 ps at tt made from the rise of DONE (DONE and DONE delayed by three inverters), so a cycle in which DONE stays low moves no Q. The encoder ignores Q when DONE is low at TEND. A latch takes its tap about 75 ps before STROBE falls, five gates after DONE, and the launch of the line carries gates of the same kind (see the launch note).

Four versions failed on the way, each in a scratch run of the latch array alone or of the track deck at tt:

- A NOR pulse with STROBE and STROBEB wires gave no pulse at all. The pulse was three minimum inverters wide (about 30 ps), and the NOR's series PMOS could not lift its load in that time.
- A set-reset latch on one STROBE wire wrote only the taps that were already high when STROBE rose. A tap that rose later had to flip the pair back through its weak PMOS, which took longer than the pulse, so the sampling point depended on the latch's previous state by up to two taps.
- A clocked inverter with a weak keeper (transparent during STROBE, both directions) still depended on the previous state. Setting needed the tap about 120 ps before STROBE fell and clearing about 40 ps, a tap apart at tt.
- In the same latch the keeper was driven from Q, which carries 5 fF of wire. In the track deck a latch pulled XB down during the pulse, but Q had not risen when STROBE fell, so the keeper pulled XB back to 0.35 V and Q hung near mid-rail.

The latch that stays clears with DONE and only sets during the pulse, so the point where it takes its tap no longer depends on what it held. The keeper has its own small inverter.

## Launch replica rebuilt as a saturated comparator

The first-cut replica was one side of the comparator with its gates on V_REF alone through 21 kOhm and 0.34 pF. Its kick moved V_REF and so the channel's trip point in continuous operation, and its launch moved over corners unlike the comparator (50 mV read MAG 15 at ss_cold, 1 mV landed at tap 14 at ff_cold).

The replica is now the whole comparator at reduced scale with its own detector copy, in nectime_dline:

- Stage 1 keeps the comparator's pair unit (w=4.4u, l=0.5u, ng=2). Side P has two units on, side N one unit on and three held off, so with equal gates DIP falls four times faster than DIN. The tail is 0.3 of the comparator's, so DIP falls at the comparator's rate for a large input.
- Stage 2 is a quarter of the comparator's (one VBL unit, the same lengths), with a quarter of its load capacitance.
- The detector copy is about 0.3 of nectime_done and drives the launch gates only.
- Both pair gates sit on AVG, fed from V_FB and V_REF through equal rppd resistors (about 62 kOhm each) and held by 0.34 pF. The replica's kick therefore reaches both pins alike, as common mode. The resistors take 1.6 % of the error across the 1 kOhm sources, which shifts no code.

In the track deck at tt the replica's DONE comes about 20 ps before the comparator's DONE at 300 mV (t_sat), so the comparator's t_0 drops out of the count. AVG sits about 25 mV above the mean of the two pins at the CLK rise, because of the replica's own kick, inside the 30 mV allowed.

The S1 case is part of the track deck: each 1 mV cycle follows 50 mV of the other sign. In the corner run of doc/corners.md (track bench, commit 2f4256c, schematic), +1 mV after -50 mV and -1 mV after +50 mV read the right sign at all four corners and land at the same tap (9 at tt), and at tt every error from 1 to 300 mV decided within 15 ps of its mirror image (within 1 ps from 1 to 20 mV).

## Launch delay matched to the capture point

The capture latches take the taps some gates after DONE, and the line's launch must wait as long after the replica's DONE, or every input lands early. With a six-gate launch delay 1 mV landed at tap 5 at tt, two taps before n = N_1mV - 1, because LAUNCH also reaches tap 1 about one tap delay late (the dummy tap starts from a resting line) and the earlier latches took the taps sooner than their strobe's fall. With four gates and the set-only latch, 1 mV lands at tap 9 against N_1mV = 10.2 at tt (track, commit 2f4256c), as n = N_1mV - 1 predicts.

## Smaller taps made the line too slow for the ratio

To cut the line's charge the tap switches went from 0.8 um to 0.5 um, the VBN device from 12 um to 6 um and the inverters on MID were narrowed. t_d rose from 59.5 ps to 67 ps at tt, and the track deck gave tau/t_d of 1.80 and N_1mV of 7.9, below 9. Wider switches alone did not help (0.6 um and 0.8 um both gave about 62 ps), because the chain inverter on MID, which charges the next tap's input, sets the tap. That inverter's PMOS is now 0.9 um, the switches 0.6 um and the VBN device 12 um again, which gives t_d of about 52 ps at tt.

## Operating point of the channel benches

The power bench's operating point failed gmin and source stepping and was taken from ngspice's transient fallback. benches/channel_reset.inc now sets the channel's reset state (CLK low) as nodesets: the comparator's and the replica's DI nodes high and outputs low, every tap's MID high, every capture latch cleared. power and track include it, and both converge by gmin stepping. dline_td converges by source stepping without it.

## Power split by block

`signoff sim signoff/nectime.toml power --corner tt` on commit 2f4256c (schematic) gives 149.9 uW with the mixed input and 139.1 uW with the all-zero input, so the row is met by 0.1 uW. Before the capture and line changes it was 196 uW. A scratch copy of the power deck with one supply a block (the line's copy split further into taps, replica and bias) gave this split at tt on the same tree. The scratch copy has plain capacitors for the wire estimates, which is why its sums are 2 uW lower.

| Block | Mixed (uW) | All zero (uW) | Budget (uW) |
|---|---|---|---|
| Comparator | 44.4 | 49.3 | 45 |
| Done detector (with the DONE wire and 16 clear gates) | 9.7 | 10.2 | 10 |
| Line bias (IREF diode, VBL branch, IREF mirror) | 18.0 | 18.0 | 18 |
| Launch replica, detector copy and launch gates | 12.8 | 12.8 | 15 |
| 22 taps, reset driver and TEND | 45.4 | 45.3 | 40 |
| Capture latches and strobe | 17.0 | 1.7 | 12 |
| Sum | 147.3 | 137.4 | 140 |

- All-zero cycles decide from their residue after TEND, so the strobe is blocked by TEND and the latches draw almost nothing.
- In mixed cycles every set latch is cleared again when DONE falls, so the capture block costs about 12 fF for each Q that was set, about 9 uW over the mixed cycles, plus the strobe.
- The taps stay 5 uW over their budget, because the chain inverter had to grow to hold tau/t_d (see the note on the tap speed).

## Offset breakdown by device group

To find where the offset came from, we ran a scratch comparator fixture (not committed): comparator, done detector and the VBL branch, with a trip search of 18 clock cycles inside one transient at tt. In each run every device outside one group had mm_ok=0. Seeds 1 to 4 were used for every group, and the table gives the rms over the four seeds. The fixture takes about 20 CPU-s a run. Because mm_ok=0 changes the draw sequence, the groups do not add up sample by sample, only in rms.

| Group | First cut (cell of 27db0df) | Resized (cell of 6fe45eb) |
|---|---|---|
| Input pair | 0.76 mV | 0.74 mV |
| Stage-1 tail, precharge and clock buffer | 0.10 mV | 0.02 mV |
| Latch PMOS | 15.3 mV | 0.97 mV |
| Latch NMOS | 0.25 mV | 0.18 mV |
| Reset devices | 3.0 mV | 0.40 mV |
| Stage-2 tail and switch | 0.00 mV | 0.00 mV |
| Done detector | 0.52 mV | 0.13 mV |
| All devices | 32 mV | not run |

In the first cut the latch PMOS (L = 0.13 um) set the offset almost alone. The latch outputs start at ground, so the latch NMOS stay off while the imbalance is made, and the PMOS currents race against the reset devices. A waveform at tt with 2 mV in showed why stage 2 was not divided down: DIP and DIN fell from 1.2 V to 0.18 V in about 300 ps, DIP - DIN peaked at 14 mV as they passed 0.4 V and had collapsed to 3 mV by the time the outputs began to rise. The reset devices are sensitive only while DIP and DIN pass their threshold, which took about 50 ps.

## Comparator resized for handover gain

The changes, each measured on its own before they were combined:

- Stage-1 tail from 1.5 um at L = 0.13 um to 1 um at L = 0.35 um. DIP and DIN now fall in about 0.5 ns at tt and DIP - DIN peaks at about 8 times the input.
- Latch PMOS at L = 0.35 um (6 um, ng=2) and latch NMOS at L = 0.35 um (4 um), so no device in the decision path is at minimum length.
- Reset devices 3 um at L = 0.5 um. They must stay strong: 1.5 um at L = 0.75 um and 1 um at L = 1 um gave 2.1 and 3.3 mV (10 samples at tt) against 1.5 mV.
- The MIM capacitors on OUTP and OUTN removed. The latch devices' own capacitance is the load now.

The trade is between the stage-1 tail and t_sat. With the latch PMOS at 4 um (ng=2, L = 0.5 um), the latch NMOS at 3 um and the reset devices as above, the stage-1 tail gave these figures (offset from the scratch fixture, 6 seeds at tt, comp_tau at tt, uncommitted tree of branch wt-comp, schematic):

| Stage-1 tail | Offset rms | t_sat | tau |
|---|---|---|---|
| 1 um, L = 0.25 um | 1.83 mV | not run | not run |
| 1 um, L = 0.35 um | 1.59 mV | 1.55 ns | 161 ps |
| 1 um, L = 0.5 um | 1.37 mV | 1.64 ns | 163 ps |
| 0.5 um, L = 0.5 um | 1.04 mV | 2.01 ns | 183 ps |

We kept L = 0.35 um, because t_sat + 23 t_d must stay well under 4 ns at ss.

The offset row on the committed cell (commit 6fe45eb, `signoff sim signoff/nectime.toml offset --corner C --samples 30 -j 2`, schematic with mismatch) gives the figures below. Each sample takes about 8 CPU-s.

| Corner | Offset sigma, 30 samples | Range |
|---|---|---|
| tt | 2.09 mV | -4.84 to +3.68 mV |
| ss_hot | 2.28 mV | -5.31 to +4.16 mV |
| ss_cold | 1.89 mV | -4.45 to +3.38 mV |

The row (at most 2.5 mV) is met at all three corners. The stretch row (1.5 mV) is missed everywhere. The input pair alone accounts for about 1.2 mV, so stage 2 still adds about 1.7 mV at tt, mostly from the latch PMOS. Two larger stage-2 variants were tried against the committed cell on the first 10 samples at tt (1.71 mV there) and not taken:

- Latch PMOS 8 um at L = 0.5 um: 1.65 mV, but t_sat 1.80 ns at tt and 2.30 ns at ss_hot, tau 187 ps at tt, and 60.9 uW at zero input.
- Reset devices 4 um at L = 0.5 um: 1.55 mV, but t_sat 1.66 ns at tt and 2.19 ns at ss_hot, and 59.2 uW at zero input.

The winning output now rises slowly from the metastable point to the rail on the 40 uA tail, so comp_tau reads the detector delay from the winner at VDD/2 (412 ps at tt, 315 ps at ff_cold). It was read from 0.7 VDD before, and at ff_cold DONE then came first.

comp_tau on the same commit (`signoff sim signoff/nectime.toml comp_tau --corner C`, schematic) gives the decision law. t_sat is the mean decision time at +-300 mV, CLK to DONE, and V_knee is where the fit over 1 to 50 mV meets t_sat.

| Corner | tau | t_sat | V_knee | Comparator power (mixed, zero input) |
|---|---|---|---|---|
| tt | 134 ps | 1.58 ns | 107 mV | 50.6 uW, 57.2 uW |
| ss_hot | 197 ps | 2.07 ns | 97 mV | 42.9 uW, 47.7 uW |
| ss_cold | 175 ps | 1.82 ns | 75 mV | 36.3 uW, 39.9 uW |
| ff_cold | 104 ps | 1.38 ns | 112 mV | 61.1 uW, 68.9 uW |

All twenty decisions are correct at each of the four corners, including +1 mV right after -50 mV and -1 mV right after +50 mV. V_knee stayed near 100 mV, so the handover gain is lower than the plan's guess and no tau/t_d increase is needed. Against the first line's t_d (52, 82, 82 and 35 ps) N_1mV is 12.0 at tt, 11.0 at ss_hot, 9.2 at ss_cold and 14.0 at ff_cold. TEND at ss_hot would come at about 2.07 + 23 x 0.082 = 3.96 ns, which is too late, so the line needs a shorter t_d at ss.

## Small inputs undecided at ss_hot

A first resized cell with the latch PMOS at 4 um (ng=2, L = 0.5 um) met the offset at tt (1.86 mV) and ss_cold (1.72 mV, 30 samples each), but at ss_hot 19 of 30 offset runs failed because a search step within 0.1 mV of the trip point was still undecided 4.8 ns after CLK (offset.tcl: decision edge missing). At 1.08 V and 125 C the latch outputs settled at about 0.39 V, and the PMOS at L = 0.5 um needed so much VSG that the VBL units went into triode. With their current gone, the pair regenerated over about 1 ns per e-fold near the metastable point, far slower than the tau of 243 ps that comp_tau fits above 1 mV. With 3 um PMOS 4 of 10 runs still failed. The latch PMOS are now 6 um at L = 0.35 um, the NMOS 4 um (which lowers the metastable point) and the tail switch 6 um. All 30 ss_hot runs then decided.

## Comparator power over its budget

At tt the resized comparator draws 50.6 uW over mixed cycles and 57.2 uW at zero input against 45 uW. The first cut drew 43.5 and 49.1 uW. The extra comes from the larger latch and reset devices, which are charged every cycle. Three recorded attempts did not pay off:

- Three VBL units in the stage-2 tail instead of four gave 54.4 uW at zero input, and t_sat rose from 1.58 to 1.90 ns at tt.
- The input pair at L = 1 um (2.2 um units, same area) gave 56.5 uW, and t_sat rose to 1.64 ns.
- The clock buffer at about half its size (first stage 0.6 um, CLKD pull-up 1.5 um) gave 161.7 uW for the channel with the mixed input and 147.0 uW at zero input, against 160.7 and 147.7 uW (`signoff sim signoff/nectime.toml power --corner tt`, schematic, tree of commit 357e683 with only that change), and the decision at 300 mV moved from 1.58 to 1.57 ns. The slower CLKB and CLKD edges cost as much as the smaller gates saved, so the buffer was left as it was.

A scratch copy of comp_tau at tt (commit f4459aa cell, schematic) with the precharge devices and the clock buffer on supplies of their own split the figure as below.

| Part | Mixed | Zero input |
|---|---|---|
| Stage-1 precharge | 31.6 uW | 31.6 uW |
| Clock buffer | 4.7 uW | 4.7 uW |
| Stage-2 tail and latch | 14.2 uW | 20.9 uW |

Stage 1 is the largest part, and most of it is the charge of the 22 um^2 pair and of the reset gates on DIP and DIN, which the offset needs. Stage 2 at zero input is the 40 uA tail held at the metastable point. The comparator figure stays over its budget for now.

## Noise contributions

The noise bench (commit 6fe45eb, `signoff sim signoff/nectime.toml noise --corner tt`, schematic, an estimate from .noise) gives T_int = 371 ps and 0.485 mV rms input-referred, integrated to 1/(2 T_int). The first cut had 140 ps and 1.69 mV. A scratch copy of the deck with the contributions printed put 99.9 % of the output noise power in the input pair, 0.1 % in the reset devices, and less than 0.01 % in the stage-1 tail, precharge devices, latch, clock buffer, detector and line.

## Comparator drawn: a first core placement gave a systematic offset

The comparator is drawn as three parts (layout/nectime_comp.tcl): the input pair's lower row (ABBAABBAAB, gates up), its upper row (BAABBAABBA) drawn as the mirror image of a row like the lower one, and the stage-2 core with the clock buffer, tail and precharge. In the first core placement the OUTP and DIP devices and the OUTN and DIN devices stood in different columns with different neighbours. The extracted comparator then read -2 mV and -1 mV as positive at every corner (comp_tau, 2 to 3 wrong signs a corner), and a negative input decided about 0.2 ns later than a positive one at 300 mV. DIN carried 1.4 fF more wiring than DIP (42.8 against 41.4 fF).

The core is now mirrored about its middle column (the OUTP and DIP side on the left, flipped devices on the right), and the straps between the parts stand inside the block, DIP's on the left half and DIN's at the mirrored place. DIP and DIN now carry 37.7 and 38.0 fF and OUTP and OUTN 11.7 and 10.3 fF, and comp_tau decides all 20 cycles right at every corner on the extracted comparator (`signoff run signoff/nectime_comp.toml`, commit 54f849a). The OUTP and OUTN wiring still differs by 1.3 fF, which the mirrored core does not remove because the two nets' tracks lie at different heights of the channel.

The wiring also slows the comparator. From comp_tau on the same commit, schematic (`signoff sim signoff/nectime_comp.toml comp_tau --schematic`) against extracted:

| Corner | tau (ps) | t_sat (ns) | V_knee (mV) |
|---|---|---|---|
| tt | 134 / 154 | 1.58 / 1.87 | 107 / 195 |
| ss_hot | 197 / 228 | 2.07 / 2.49 | 97 / 156 |
| ss_cold | 175 / 203 | 1.82 / 2.16 | 75 / 122 |
| ff_cold | 104 / 118 | 1.38 / 1.59 | 112 / 229 |

With the extracted figures N_1mV rises by about 3 at every corner against the present line, so the line's tap delay and the launch replica, which is still a schematic inside the line, must be tuned against the drawn comparator before the channel benches use it. Until then the channel benches simulate the schematic.

The extraction puts 12.6 fF on SPLIT and 7 to 8 fF on HIP and HIN, against a few fF of device capacitance in the schematic. A first column order gave 630 ps at ss_cold; ordering the columns to shorten HIP, HIN, SPLIT and DONEB brought it to 581 ps. The extra delay matters twice in the channel. It adds to the latency, and it appears in the comparator's path but not in the launch replica's own detector copy while the line is schematic, so it shifts every code by about 2.6 tap delays at tt. The replica's detector copy must therefore carry the same wiring, either drawn alike or with wire estimates taken from this extraction, before the channel benches use the drawn detector.

## Channel operating point needed stepping

Every channel bench started from an operating point that plain Newton did not find. At tt ngspice failed both gmin stepping methods and converged by source stepping (2,743 iterations, 8 s of CPU before the first time step), at ss_cold it needed dynamic gmin stepping, and the sign-off runs noted the transient fallback at several benches, which can leave a latch metastable at time 0.

CLK is low at time 0, so the operating point is the reset state. channel.inc now sets nodesets for it: the outputs of the latch, detector and capture latches low, the line's chain and the replica cleared, and the bench's bias gate near its value. Trials in op-only copies of the latency deck showed which nodes matter. The bias gate (BIASP) together with the cleared chain and replica nodes was the smallest set that converged at all four corners, and the outputs were added because they define the state. The operating point now converges in 42 to 57 Newton iterations at tt, ss_hot, ss_cold and ff_cold, with no stepping note in the log.

A nodeset on a node that no longer exists is only a warning in ngspice. If the line's nets are renamed, the nodesets must follow, or the stepping notes come back.

## Channel CPU time

The channel cost about 7 CPU-seconds a clock cycle at reltol 1e-4. Of that, 90 % is the loading of the PSP devices (about 470 of them), so the time follows the count of Newton iterations. A latency run at tt (6.5 cycles, reltol 1e-4) took 19,258 iterations over 3,992 accepted and 1,679 rejected time points. What we found:

- The XSPICE encoder makes ngspice lower trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"). The same deck without the encoder needed 11,155 iterations, and `set xtrtol=7` with the encoder gave 11,315. The breakpoints of the bridges and of the PWL sources cost under 2 %.
- The largest step of 100 ps is not what limits the run, because the local truncation error keeps the steps near 16 ps. Without it the step falls to the 10 ps print step and the run gets slower. More Newton iterations a step (itl4=30) changed nothing, so the rejections come from the truncation error.
- reltol 1e-3 halves the iterations. gear with trtol 2, and trap, cut them further.

Accuracy was judged on the 33-cycle ramp at tt against a run at reltol 2e-5 (uncommitted tree of branch wt-search, schematic). Signs were the same in every run. Codes moved by one, in cycles that sit on a tap edge. Up to reltol 1e-3 with trtol 1 these were all at 44 to 56 mV, where the code saturates:

| Run | Iterations | Cycles with another code than at 2e-5 |
|---|---|---|
| reltol 2e-5, trtol 1 | 160,728 | reference |
| reltol 1e-4, trtol 1 | 106,346 | 1 |
| reltol 3e-4, trtol 1 | 75,463 | 2 |
| reltol 1e-3, trtol 1 | 48,913 | 4 |
| reltol 1e-4, trtol 7 | 60,198 | 6 |
| reltol 1e-3, trtol 2 | 41,271 | 16 |
| trap, reltol 1e-3 | 36,589 | 9, and one code out of order |

We therefore keep reltol 1e-4 and trtol 1 for the ramp and the sweep, which judge codes, and use reltol 1e-3 in the sign and latency decks, which judge signs, the zero bin and a ready time. The sign bench at tt gave the same sign in all 100 cycles at 1e-3 and 1e-4 (4 codes differed), in 147,759 against 320,688 iterations. The latency bench at tt gave the same outputs in all 6 cycles.

The ramp now steps by 4 mV (33 cycles in place of 63). The sweep is 56 cycles: 20 for the search, 32 for the sweep and 4 for the recovery case. A PWL source no longer adds corners for a cycle that repeats the error before it.

## Latency read the zero bin by its sign

TEND comes about 23 tap delays after LAUNCH, so a zero-input cycle whose trip point is a few uV off decides before TEND and reads SIGN_O 1 with MAG 0. The latency measurement now judges a zero-input cycle by MAG 0 and VALID high, with either sign, and requires a decision edge in a 1 mV cycle. Its tests keep a zero cycle of each sign.

## Sweep search in the sweep's transient

The sweep now runs the project's one-transient search (benches/search.inc) first, then the sweep from the trip point it found, then four recovery cycles at -50, +1, +50 and -1 mV with VSAR back at zero, all in one transient. The sweep at tt (tree of commit 8e91002 on branch wt-search, schematic) found the trip at +2.07 mV, read 1 to 50 mV from there with no reversal and 9 codes, and read +1 mV right after -50 mV as negative. At ss_cold and ff_cold (same tree) it found +1.38 and +2.50 mV, with no reversal, 8 and 9 codes, and the same miss at +1 mV. That is the replica's kick on V_REF, which shifts the trip in continuous operation, and the trip_mean and overdrive_recovery rows stay unmet until the line's replica loads V_FB as it loads V_REF.

## Replica retuned to the resized comparator

The comparator of commit 6fe45eb (weak stage-1 tail at L = 0.35 um, latch devices at L = 0.35 um, 3 um reset devices, no MIM load) was merged, and the replica follows it at the same scale as before: tail w=0.3u l=0.35u, latch PMOS 1.5 um and NMOS 1 um at L = 0.35 um, reset devices 0.75 um, clock buffer at 0.3 of the comparator's, no MIM load. The line was left as it was.

The track bench at tt on that tree gives tau of 143 ps, t_d of 52.3 ps (tau/t_d 2.74), t_sat of 1789 ps and V_knee of 75.6 mV, so N_1mV is 11.9. 1 mV lands at tap 11 and 50 mV at tap 1 or 2, and tap 1 rises 4.2 tap delays after t_sat. The +-1 mV cycles after 50 mV of the other sign read the right sign and decide within 0.3 ps of each other. Above 10 mV the negative side now decides later than the positive side (49 ps at 100 mV, 14 ps at 20 mV), which the first cut did not show. It has not been traced. The replica loads both pins alike, so the comparator's own kickback is the first suspect.

At ss_cold on the same tree the track bench gives tau of 188 ps, t_d of 85.1 ps (tau/t_d 2.21), V_knee of 43.5 mV and N_1mV of 8.3, so 1 mV lands at tap 7 and the invariant is missed there again. From tt to ss_cold tau now grows by 1.32 while t_d grows by 1.63, because the resized latch follows its VBL current and the tap, whose pull-down is set by its switches and not by VBN, slows like a logic gate at 1.08 V and -40 C. Shortening t_d by 8 % would bring ss_cold to 9 and tt to about 12.8. The lasting fix is a tap whose delay is set by VBN, so that t_d follows IREF as the latch tail does. ff_cold and ss_hot were not run on this tree.

The power bench on the same tree (commit 113e4ac, `signoff sim signoff/nectime.toml power --corner tt`, schematic) gives 160.7 uW mixed and 147.7 uW at all-zero input, so the row is missed by 10.7 uW after the merge, against 149.9 uW before it. The split by block has not been rerun on this tree.

## Delay line drawn: builder faults

The delay line is the first block with kit passives. layout/lib.tcl now has a passive part (`layout::passives`): the MIM capacitors and rppd resistors of a subcircuit in one row, resistors turned to lie along x, every terminal brought down to a Metal2 riser and a Metal3 track of the part's own channel. A plate reaches its riser through a via stack beside and below the plate (TopMetal1 strip, Metal5 island, via4, via3 and via2 for the top plate, a Metal5 tab for the bottom plate). The line is seven parts stacked (doc/nectime_dline_layout.png). These faults were found on the way, each by `signoff run signoff/nectime_dline.toml --only drc,lvs` or by the builder's own checks:

- TopMetal1 neck (TM1.a). On a small capacitor the strip from the top plate ended at the plate's middle, and its corner and the 1.64 um plate left 0.83 um of metal on the diagonal. The strip now runs to the top of the plate.
- Rails crossing rails. With the replica, bias and line stacked, VSS and VDD rails alternate, and the Metal1 join on the left would have crossed rails of the other net. Where it would, each net is joined by its own Metal2 strip with a via1 at every rail. The VDD strip first lay 0.2 um from the VSS strip (M2.b) and now lies 0.3 um out.
- A strap through a plate's via stack. The IREF strap from the decoupling capacitors to the line crossed the Metal4 pads of the latch-load via stacks and shorted OUTP and OUTN to IREF. DRC saw nothing and LVS caught it. A passive part now reports its pads, and the stack refuses a strap within 0.6 um of a pad it passes.
- Gates held at VSS. The replica's three off pair units have their gates on VSS and their sources on TAIL, so no rail link reaches them. A part can now tie a rail net to a track of its own (`ties`), through a riser from the rail at its left edge.
- Tracks that do not meet. Parts of very different width (the 246 um line, the 8 um bias) share nets whose tracks have no common span. A strap now stretches a track to it where the track's own line in the part is free, and the block script places the replica's parts on the axis of their capacitors and sets the straps that must sit at a given part.

Magic's cap_cmim generator raises any side under 2 um to 2 um, which would have drawn the 1.95 um latch loads 5 % too large. The builder lowers the generator's limit to the kit's 1.14 um (Cmim.a), so the loads are drawn to size and LVS matches them. Magic writes rppd without EXTBlock, so layout/extblock.py adds it over the resistor's pSD after the GDS is written.

## Open: the drawn line is far slower than its schematic

`signoff run signoff/nectime_dline.toml` passes DRC, LVS and extraction, but the row dline_order gets no value at any of the four corners, because in the extracted line the last taps and TEND do not rise before the line is cleared at the CLK fall. At tt taps 6 to 16 and at ff_cold taps 14 to 16 never rise, and at ss_hot and ss_cold no tap rises. On the schematic the same bench meets the row at all four corners. The figures below are from the layout of this branch, first against the netlist of commit 2f4256c (replica with 1.95 um MIM latch loads) and then against that of e1042b7 (replica without them), which main merged at 6fa6328.

| Run (tt, dline_line, netlist e1042b7) | First tap after CLK | t_d |
|---|---|---|
| Schematic | 2.2 ns | 52 ps |
| Extracted | 4.6 ns | not reached |
| Extracted, wiring of the replica removed by hand | 2.6 ns | 193 ps |

Two separate causes show in hand runs of the extracted deck (scratch copies):

- The replica's latch. With the MIM loads, OUTP and OUTN carried 15.5 and 17.6 fF of wiring, 4.7 fF of it between the two, against 7 fF of MIM, and the replica had not decided 3 ns after CLK. Removing the wiring on OUTP and OUTN alone brought REPDONE back to 3.3 ns, and removing all wiring gave 2.7 ns against 3.0 ns on the schematic. Without the MIM loads (e1042b7) the two outputs still carry 13.6 and 14.9 fF, 3.9 fF between them, and with their wiring removed the first tap still came 3.4 ns after CLK, so the replica's other nets add to it.
- The tap. Each MID node carries 9.3 fF of wiring, 6.4 fF of it coupling to the tap's own pin, RSTB, input and output on the neighbouring tracks and risers, against an estimated 3.5 fF of gates and junctions on the schematic. The starved discharge of MID sets t_d, so t_d rises about as much as the MID capacitance. Putting the two VBN fingers ahead of the switches did not shorten MID and lengthened SN and SW, so it was not kept.

With the replica's wiring and that of every MID node removed from the extracted deck by hand, the row is met at tt with t_d of 59 ps, and with SW and SN cleared as well t_d is 50 ps against 52 ps on the schematic. The channel routing of the row builder costs each net a track and a riser per terminal, which suits the comparator (11 to 12 fF on its latch outputs, on devices four times larger) but not a tap whose nodes are meant to be a few fF. The tap needs a layout of its own, with MID, SW and SN in Metal1 inside the cell and only IN, OUT, TAP, RSTB and VBN on tracks, and the replica's latch outputs need the same. The long straps of IREF and AVG, which pass within 1.4 um of the OUTN strap, should also leave the replica's stack.

## Search steps left undecided at the read

Two runs stopped the whole offset row in the clean-clone CI run of commit 2184028: ss_hot samples 8 and one other ended with "decision edge missing at step 16" (OUTP 0.578 V, OUTN 0.066 V at 1.08 V). The sweep's search at ss_hot had stopped the same way in the whole run of commit a1a8422, at step 12, 0.23 uV from the trip point. A transient has no noise, so a search level that falls within a fraction of a microvolt of the trip point leaves the latch still regenerating 4.8 ns after the clock edge, when the step is read, and the measurement took that as a missing decision.

Two changes mend it. The search range now reaches about one final step further above zero (rounded to 1 uV, so the record's range prints exactly), which puts zero halfway between the levels that the last steps can apply, because a channel without mismatch trips within microvolts of zero. For a random trip point that is not enough, so meas/search.tcl now counts a step by the side that its outputs are moving to once they are 0.05 VDD apart; regeneration does not reverse, and the search then ends within one final step of that level. Outputs that have not moved apart are still refused, and the four checks at 0.5 mV either side still need the full 0.6 VDD split. The two stopped records now give -1.65 and +0.56 mV.

The drawn comparator regenerates more slowly (tau of 215 ps at ss_hot against 197 ps on the schematic), so its metastable window at the read is wider. `signoff sim` of the offset bench with the comparator and detector extracted (30 samples at each corner, tree of commit 3b92f08 merged with the lower-wiring comparator) stopped at ss_hot samples 3 and 17 with a last step split by only 28 and 47 mV at the read (OUTP 0.342 V, OUTN 0.370 V for sample 3), 1 to 2 uV from the trip point. The Tcl measurement now counts such a step by its side only if it lies within 10 uV of the trip point that the search ends on, and refuses it anywhere else, because a comparator that has not split far from its trip point is broken. The two records then give -0.45 and -2.70 mV, and the sigma over 30 samples is 2.02 mV at tt, 2.18 mV at ss_hot and 1.82 mV at ss_cold (extracted comparator with mismatch).

## Crossings

`make crossings` (benches/crossings/run.tcl, commit 2184028 with the crossing corners of benches/crossings/crossings.toml) ran each block's shortest bench and the track bench once, on the schematic. Every comparator and detector decision had the right sign, the line kept its tap order and its capture latches made no error. The launch did not hold at two crossings. At ff 1.08 V 125 C the comparator's knee falls to 23 mV and 1 mV lands at tap 16 (N_1mV 10.3, taps of the low-supply corner are slower than tau suggests), and at ff with res/cap wcs 1 mV lands at tap 14 (N_1mV 13.2). Both were listed with the corner misses under launch_tracking in signoff/pending, whose reasons now stand under code_monotonic and overdrive_recovery.

## Less wiring on the drawn comparator

Magic's extraction of commit 357e683 (`signoff extract signoff/nectime_comp.toml`, capacitance only) put most of the comparator's wiring on the input pair. Each finger of the pair was its own column with a drain riser on its left and a source riser on its right, so every column boundary set a DI riser beside a TAIL riser for the height of the channel. That alone gave 17.5 fF between TAIL and each DI node. The five pair tracks (DIP, DIN, TAIL, INP, INN) ran the full 39 um width at the least spacing, about 3 fF for each neighbouring pair, and the gate riser of every finger stood beside its drain riser (12.6 fF between INP and DIP).

The row builder (layout/lib.tcl) has four new options, each off by default, so the other drawings are unchanged (the delay line's GDS compares equal to the one of commit 357e683):

- `share`: neighbouring columns whose facing contacts are on one of the listed nets, and whose units are equally wide, share one riser midway between them.
- `bar`: the lower row reaches one net on a Metal2 bar below its devices, which rises to its track once, near the middle of the part.
- `pitch`: a track pitch for the part.
- `first`: nets whose tracks are filled first, in the given order.

The pair's two fingers now face each other with their drains, and neighbouring devices with their sources, so each riser serves two fingers and no DI riser stands next to a TAIL riser. TAIL runs on the bar, and the DI tracks lie next to the gates on a 1 um pitch. The ABBA over BAAB order and the mirror between the rows are as before. In the core the latch sits next to the middle column, the two fingers of each latch PMOS share their drain riser, and the clock buffer stands at the two ends.

Wiring capacitance of each net, extracted (Magic, capacitance only), before (commit 357e683) and after (commit 81c7237):

| Net | Before (fF) | After (fF) |
|---|---|---|
| TAIL | 60.6 | 22.2 |
| DIP / DIN | 37.7 / 38.0 | 16.5 / 16.3 |
| INP / INN | 30.2 / 30.3 | 18.8 / 18.8 |
| OUTP / OUTN | 11.7 / 10.3 | 7.9 / 8.0 |
| CLKD | 11.0 | 10.1 |
| SRC | 11.4 | 8.3 |
| All nets | 156.2 | 100.9 |

The block is 31.5 um x 37.5 um (1180 um^2) against 40.2 um x 32.7 um (1315 um^2) before.

comp_tau with the extracted comparator and the schematic detector, before (`signoff sim signoff/nectime_comp.toml comp_tau --corner tt,ss_hot`, commit 357e683) and after (`signoff run signoff/nectime_comp.toml`, commit 81c7237, DRC clean, LVS matched, comp_sign met at all four corners). The schematic column is `--schematic` on the same cells. t_dec is the decision time of the +1 mV and -1 mV cycles.

| Corner | Run | tau (ps) | t_sat (ns) | V_knee (mV) | t_dec +1 / -1 mV (ns) |
|---|---|---|---|---|---|
| tt | schematic | 133.7 | 1.58 | 107 | 2.21 / 2.22 |
| tt | extracted, before | 154.4 | 1.87 | 195 | 2.71 / 2.66 |
| tt | extracted, after | 145.9 | 1.77 | 138 | 2.55 / 2.44 |
| ss_hot | schematic | 196.9 | 2.07 | 97 | 2.97 / 2.98 |
| ss_hot | extracted, before | 228.4 | 2.49 | 156 | 3.69 / 3.61 |
| ss_hot | extracted, after | 214.6 | 2.36 | 121 | 3.46 / 3.33 |
| ss_cold | extracted, after | 189.3 | 2.05 | 91 | 2.96 / 2.87 |
| ff_cold | extracted, after | 112.8 | 1.51 | 149 | 2.12 / 2.03 |

The handover (t_sat, V_knee) gained most, because it follows the DI and TAIL nodes. tau is still 9 % over the schematic at tt. The channel benches with both blocks extracted were not run.

Failures on the way:

- Clock risers beside one precharge device. The first core placement with the latch in the middle put XMPK2's CLKD drain riser beside XMC2's DIN riser, while XMC1's DIP riser faced a VDD link. DIN then carried 1.24 fF to CLKD against 0.46 fF on DIP, and comp_tau (commit 4d41cae, extracted) printed 2 wrong signs at ss_hot, where one cycle gave no output edge to measure, and the +1 and -1 mV cycles decided 3.22 and 4.08 ns after CLK. The clock buffer now stands at the two ends of the core, flipped on the right, and DIP and DIN agree within 0.1 fF to every net.
- Outputs beside VBL and SRC. With the tracks ordered VBL, OUTP, CLKD, OUTN, SRC (commit 2893463), OUTP carried 1.35 fF to VBL and OUTN 1.21 fF to SRC, and +1 mV decided 133 ps later than -1 mV at tt. In a scratch copy of that extracted netlist with the two outputs' couplings to VBL and to SRC set equal, the two cycles decided 4 ps apart. VBL is not quiet enough to couple to one output only. OUTP and OUTN now lie between the two clock tracks, which are still while the latch decides, and a TAIL track above OUTN keeps SRC and VBL two tracks away.
- Shared risers between units of different width. On the done detector, sharing the MIDA and MIDB risers (commit 6f83ef8) failed M1.b at four places, because units of 0.5 and 0.7 um have their contact links at different heights and the two links met the riser with a notch. The builder now shares only between units of one width.

Open points:

- A residual systematic offset. After the change +1 mV still decides 106 ps later than -1 mV at tt (47 ps before, and on the schematic -1 mV is 9 ps later). OUTP carries 0.21 fF more to VSS than OUTN, because its track lies nearer the NMOS row. A scratch copy of the extracted netlist with the two equal brought the gap to 49 ps. Both outputs cannot have the same neighbours in one channel of single tracks.
- Junction areas. Every finger is drawn as a device of its own, so a drawn ng=2 device has two drain regions where the schematic's model counts one shared region. Extracted, a pair device has ad of 2 x 0.75 um^2 and pd of 2 x 5.1 um against 0.84 um^2 and 5.2 um in the schematic, and a latch PMOS 2 x 1.02 um^2 against 1.14 um^2. This device capacitance on DIP, DIN, OUTP and OUTN is untouched by the wiring changes. In a scratch copy of the extracted netlist of commit 6f83ef8 with the shared drain values put in for the pair and the latch PMOS, comp_tau at tt gave tau 144.0 ps, t_sat 1.73 ns, V_knee 122 mV and +1 / -1 mV decisions at 2.49 / 2.37 ns, 55 to 70 ps earlier. Drawing such a device as one two-finger cell of the kit's generator would share the drain.

## Done detector wiring left as drawn

The builder's options did little for the done detector, whose nets are short and whose wiring is mostly risers. Extracted (Magic, capacitance only) at commit 357e683, SPLIT carries 8.6 fF, HIP and HIN 6.4 and 6.3 fF, MIDA and MIDB 5.0 and 5.4 fF. A 0.8 um pitch raised SPLIT to 9.2 fF, because the risers grew longer. The best track order found gave 8.3 fF on SPLIT but raised HIN and MIDA, and shared MIDA and MIDB risers gave 8.5 fF and failed M1.b (above). The detector is therefore drawn as before, and its GDS compares equal to that of commit 357e683. `signoff run signoff/nectime_done.toml` at commit 81c7237 (DRC, LVS and both short_ties faults passed) gives these done delays (extracted, 45 fF load). The drawing is unchanged, so they stand for before and after alike.

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Done delay (ps) | 320 | 496 | 507 | 214 |

Its width must stay over about 22.5 um, or the short_ties fault (rail ties only at the left end) is no longer caught. The shared-riser trial at 22.63 um left the far N+ Activ 20.28 um from a tie, only 0.28 um beyond LU.b.

## Delay line tap drawn by hand

The taps now have a layout of their own (layout/nectime_dline.tcl, `row::tap_cell`), drawn once and stepped along the line with the launch delay and the TEND buffer as single-column cells of the same row. Each tap has four columns, each a PMOS over the NMOS that shares its poly gate: RSTB, IN, the pin inverter and the chain inverter. The two VBN fingers lie under the first two columns, and a tap load dummy, where the netlist has one, under the pin inverter. MID, SW and SN stay on Metal1 inside the cell. OUT meets the next tap's IN on Metal1 by abutment, RSTB and VBN run along the row on Metal2 with Metal3 over them, and the pin leaves on a 0.8 um Metal3 stub, the same for every tap. Every W, L and ng is read from cells/nectime_dline.spice when the script runs. The line part is 124 um x 12.1 um (a tap is 5.18 um wide), against 246 um for the row builder's line, and the two input resistors now lie one over the other instead of side by side, so the block is 125.4 um x 84.4 um (10410 um^2 by LVS, against 19475 um^2 with the resistors side by side).

Two scratch copies of the netlist with the tap resized (XMNW and XMNR at 0.3 and at 0.8 um, XMNS at 8 and 16 um, XMPO at 0.6 and 1.2 um, XMPT and XMNT wider) gave layouts that passed DRC and LVS with no edit of the script. A tap device other than XMNS with ng above 1 stops the script. A third copy with one 4.2 um VBN finger, XMNW at 1.2 um and XMNR at 1.5 um first put the reset switch's diffusion above the input contact (NW.d, pSD.j), so the input device now reaches at least as high as the reset switch. The parts skip cparasitic wire estimates of the netlist, which have no layout, but LVS still refuses them as ideal elements, so such estimates must leave the netlist of a drawn block.

One tap alone in a scratch cell passed DRC and LVS before it was stepped. Its first runs found Metal1 least-area faults at the RSTB and VBN contacts and the pin's vias, which now have landings of their own, and source drops of VSS less than 0.18 um apart, which are now joined over their common height.

The extraction of commit 48a711e (`signoff extract signoff/nectime_dline.toml`) gives this wiring on tap 8, against 9.3 fF on MID with the row builder:

| Net | Wiring (fF) |
|---|---|
| MID | 1.39 |
| SW | 0.46 |
| SN | 1.57 |
| chain node N8 | 1.15 |
| TAP8 | 0.51 |

The tap delay from dline_line is 51.9 ps on the schematic and 64.3 ps extracted at tt, 42.4 ps extracted at ff_cold, and 84.5 ps on the schematic at ss_cold (commit 48a711e, schematic runs with `--schematic`). The extracted ss_cold run gives no t_d, because the line starts after the reset (see below). In a scratch copy of that extracted deck with the replica's wiring removed, t_d is 107.8 ps and the row is met. Scratch copies of the extracted tt deck (layout of commit b732174) show where the remaining excess lies: t_d is 45.9 ps without the wiring on MID, 48.5 ps without that on the chain nodes, 62.9 ps without that on SW and SN, and 39.8 ps without all four. The drawn devices thus carry less capacitance than the schematic's estimate, and MID at about 14 ps a femtofarad is still the node to shorten. Running MID at the input contact's height past the pin inverter, away from the PMOS row and OUT, took 1 ps off t_d (65.3 ps at commit 7312657).

## Drawn replica decided twice as late as its schematic

With the taps drawn, `signoff run signoff/nectime_dline.toml` (commit 48a711e) passes DRC, LVS and extraction, and dline_order is met at tt and ff_cold but gets no value at ss_hot and ss_cold. There the first tap rises at 6.2 ns, after the clock has fallen at 6.0 ns, because REPDONE comes late. REPDONE after the CLK edge from the same runs, with the schematic's from `--schematic` runs of the same bench:

| Corner | Schematic (ps) | Extracted (ps) |
|---|---|---|
| tt | 1882 | 3633 |
| ss_cold | 2285 | 4653 |
| ss_hot | not run | 4722 |
| ff_cold | not run | 3052 |

The drawn comparator's t_sat is 1.87 ns against 1.58 ns on its schematic at tt and 2.16 against 1.82 ns at ss_cold (comp_tau, commit 54f849a), so the drawn replica should decide near 2.2 ns at tt and 2.7 ns at ss_cold. Scratch copies of the extracted tt deck (layout of commit d398ab4, REPDONE 3740 ps) with the wiring of some replica nets removed gave 2469 ps without OUTP and OUTN, 2805 ps without the detector's inner nets, 3167 ps without TAIL, DIP, DIN, CLKB, CLKD, SRC and LAT, and 1655 ps without all of them. The latch outputs matter most, and the detector's nets next.

Changes within the row builder gained little. Moving the clock buffer from the middle of the replica's core to its ends took OUTP and OUTN from 13.6 and 14.9 fF to 12.3 and 13.7 fF and REPDONE to 3625 ps, and moving the AVG strap to the end of the pair's track took 0.7 fF off OUTN; both were kept. Putting the detector's OUTP and OUTN gates into the core part raised SPLIT, MIDA and MIDB to 10 to 14 fF and REPDONE to 4216 ps, and a wider track pitch and column gap for the replica's parts changed nothing, so neither was kept. The fix is the tap's: the replica's stage 2 and detector drawn by hand, with OUTP, OUTN and the detector's inner nets on Metal1 inside one cell.

That alone will not be enough at ss_cold. There the schematic line leaves TEND 0.6 ns before the clock falls (5.40 ns in the run), and the drawn taps take about 0.5 ns of it over 21 steps. The scratch run without the replica's wiring puts TEND at 5.66 ns, so the drawn replica may add only a few hundred picoseconds there, less than the 0.4 ns that the comparator's own relation allows. MID and the chain nodes must therefore come down as well, or the line's slow-corner margin must grow in the netlist.

## Launch replica ahead of the drawn comparator

The track bench was run at the four corners with the drawn comparator and done detector (a copy of signoff/nectime.toml with both cells taken from build/layout, parasitic capacitance only) and the schematic line of commit 357e683. At tt t_sat was 2325 ps against 1789 ps on the schematic, while tap 1 still rose at 2003 ps, because the replica inside the line carries none of that wiring. 50 mV landed at tap 13 and every error of 5 mV or less decided after TEND and read the zero bin. N_1mV was 15.2 at tt, 13.1 at ss_hot, 10.9 at ss_cold and 17.4 at ff_cold.

In commit 9daa4d4 the replica got a wire estimate on each internal net: the extracted total of the same net in the drawn comparator or detector, at the replica's scale (0.3 for stage 1, the clock buffer and the detector copy, 0.25 for stage 2). At full value the estimates put tap 1 at 2903 ps at tt, 580 ps after t_sat, and 1 mV at tap 6. Scaled by a further 0.62 they put tap 1 at 2571 ps against t_sat of 2323 ps, with 50 mV at tap 2 and 1 mV at tap 11 (track, tt, tree of commit 9daa4d4, drawn comparator and detector). The estimates stood in for the replica's own layout, which must be drawn with nets as short as the tap's. They were withdrawn with the retuned tap (see the last note on the line below).

## Tap delay shared with a VBN device

The tap's pull-down ran through its two switches into a 24 um VBN device in its linear region, so t_d moved like a logic gate: 1.60 times its tt value at ss_hot, 1.63 at ss_cold and 0.67 at ff_cold. Against the drawn comparator tau ln(V_knee / 1 mV) moves 1.37, 1.17 and 0.77 times (794 ps at tt, then 1091, 925 and 611 ps, from the runs above), so N_1mV spread by a factor 1.60 over the corners, wider than the 1.56 between 9 and 14, and no single t_d could fit.

A scratch deck of 14 taps with the line's IREF diode and reset driver, each tap pin loaded with a latch gate and 5 fF, and 2 fF of wire on MID (not committed, tree of branch wt-track) gave the trade below. The spread is the largest over the smallest N_1mV at the four corners, with the comparator figures above.

| VBN device (um) | XMNW, XMNR (um) | t_d tt (ps) | ss_hot | ss_cold | ff_cold | Spread |
|---|---|---|---|---|---|---|
| 12/0.5, 2 fingers (before, from the track runs) | 0.6, 0.6 | 52.2 | 83.6 | 85.0 | 35.1 | 1.60 |
| 4/1 | 1.5, 1.5 | 70.7 | 111.1 | 113.5 | 48.0 | 1.56 |
| 2/0.5 | 1.5, 1.5 | 94.8 | 131.2 | 141.1 | 73.9 | 1.28 |
| 4/0.5 | 1.5, 1.5 | 68.9 | 104.5 | 106.1 | 49.6 | 1.41 |
| 4/0.5 | 0.8, 1.5 | 64.2 | 104.3 | 107.0 | 41.8 | 1.69 |
| 4.2/0.5 | 1.2, 1.5 | 64.7 | 99.7 | 101.1 | 45.3 | 1.47 |

- The VBN device must be in saturation for VBN to set the fall, and the switches must be wide enough that they do not set it instead. Narrow switches (0.3 um) gave a spread of 1.76.
- A device that limits the fall alone tracks best (spread 1.28) but is far too slow. Every step towards 60 ps at tt brings the logic-like part back.
- At L = 0.5 um the VBN device tracks better than at 1 um for the same current. At L = 0.25 um ss_cold became slower again.
- XMNR sits in the RSTB load only, so it is wider than XMNW, whose gate loads the previous tap.
- At ff_cold the VBN device is at the edge of limiting: 4.0 and 4.2 um gave 49 and 45 ps. Its mismatch will show most at ff.

Commit 9daa4d4 took XMNW 1.2 um, XMNR 1.5 um and XMNS 4.2 um by 0.5 um, and 2 fF of wire estimated on MID for the hand-drawn tap. In the track bench with the drawn comparator (commit 9daa4d4) N_1mV was 12.0 at tt and 13.2 at ff_cold, but 1 mV landed at tap 14 at ff_cold, because there the replica starts the line only 2 tap delays after t_sat against 3.8 at tt. Commit f324a09 took XMNS 3.6 um, which slows ff_cold most, and its corner table (`make corners` on that commit, drawn comparator and detector) gave N_1mV of 11.5 at tt and 12.3 at ff_cold, with 1 mV at taps 11 and 13 and 50 mV at taps 2 and 3.

At tt on the schematic, dline_td (commit 22f3e1d) gave t_d of 67.9 ps, TEND 0.30 ns after tap 16, the line cleared 0.72 ns after the CLK fall and no capture error, and `signoff sim signoff/nectime_dline.toml dline_line --corner tt --schematic` met dline_order with no edge out of order. That line launched 2.58 ns after CLK in dline_td, so that bench's DONE edges were moved 1 ns later to fall mid-line again (11 of 12 taps captured in the first cycle, the twelfth inside the latch aperture, and 6 of 6 in the third).

## Retuned line missed the half period at ss

`make corners` on commit f324a09 (drawn comparator and detector, line schematic) gave:

| Corner | tau (ps) | t_d (ps) | t_sat (ps) | V_knee (mV) | N_1mV | Tap at 50 mV | Tap at 1 mV | CLK to TEND (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 163.8 | 68.1 | 2323 | 118.5 | 11.5 | 2 | 11 | 3.91 |
| ss_hot | no figures | | | | | | | |
| ss_cold | no figures | | | | | | | |
| ff_cold | 122.7 | 48.7 | 1979 | 129.9 | 12.3 | 3 | 13 | 3.05 |

The track measurement failed at ss_hot and ss_cold: tap 16 and TEND come after the CLK fall, so the line is cleared before the strobe. Read from the waveforms of that run, t_sat is about 3.25 ns at ss_hot and 2.96 ns at ss_cold, tap 1 rises at 3.66 and 3.46 ns, t_d is 104 and 106 ps, and tap 16 rises at 5.22 and 5.05 ns. TEND does not come at all at ss_hot and comes at 5.72 ns at ss_cold. With tau ln(V_knee / 1 mV) from the runs of the first note, N_1mV would be about 10.5 at ss_hot and 8.7 at ss_cold.

TEND comes about t_sat + 23 t_d after CLK: 4 tap delays from t_sat to tap 1, 15 to tap 16 and 4 more to TEND. At ss_hot TEND before 4.7 ns, which the latency row needs, would take t_d under 63 ps, so N_1mV of 17. The line alone cannot close this. The drawn comparator's t_sat at ss (0.8 to 0.9 ns above its schematic) has to come down, or the launch offset and the guard taps have to shrink.

Commit 244e846, with the same line, also failed the latency row on the schematic channel: `signoff sim signoff/nectime.toml latency --corner ss_hot` gave no VALID in any cycle, because the replica, loaded for the drawn comparator, launched the line late against the schematic one and TEND again came after the CLK fall. The row builder also refuses the cparasitic wire estimates (make layout stops at XREPLICA/XCWCB), so the drawn line could not be built. Commit e963c7d therefore returns the line to the tap and replica of commit 357e683, and doc/corners.md gives that line's figures against the drawn comparator, the launch tracking still open. The VBN-limited tap and the replica's estimates remain in commits 9daa4d4 and f324a09 for when the comparator's t_sat at ss has come down and the row builder skips wire estimates.

## Power of the retuned line

`signoff sim signoff/nectime.toml power --corner tt` (schematic) gave 160.7 uW with the mixed input and 147.7 uW all-zero on commit 357e683, and 175.7 and 211.7 uW on commit f324a09, which would miss the row by 62 uW. dline_td at tt gave 105.8 uW for that line against 80.2 uW before. Most of the line's increase is charge:

- The 2 fF wire estimate on each MID and the wider switches add about 0.6 uW a tap, 13 uW over 22 taps (the 14-tap scratch deck gave 2.0 and 2.7 uW a tap).
- The wider XMNR adds about 20 fF to RSTB, about 3 uW.
- The replica's wire estimates add about 42 fF, about 6 uW.

The all-zero figure rose most. TEND came about 0.8 ns later at tt, after the residue decision of a zero input (3.43 ns against TEND at 3.9 ns in the tt track run of commit f324a09), so every all-zero cycle set 15 of the 16 capture latches and cleared them again. Before, that decision came after TEND and the strobe was blocked. No change to the line was found that lowers its charge without moving t_d, and the guard taps cannot go from four to three while the channel's reset nodesets name the fourth.

## Replica sized for its own wiring

The replica keeps the row builder's drawing, and its sizes now allow for the wiring. `signoff sim signoff/nectime_dline.toml dline_line` (extracted line, tree of commit 9f9136e on branch wt-rep and its parents) gave REPDONE after CLK as below.

| Replica | tt (ps) | ss_cold (ps) | ss_hot (ps) | ff_cold (ps) |
|---|---|---|---|---|
| Quarter scale throughout (commit 48a711e) | 3633 | 4653 | 4722 | 3052 |
| Three VBL units in its tail | 2287 | 3080 | 3322 | 1777 |
| Three VBL units, detector copy and clock buffer at the detector's and twice the old sizes | 2075 | 2639 | 2871 | 1707 |

Scratch copies of the extracted deck with the replica's inner nodes timed showed where the rest of the slow-corner delay sits. With the quarter-scale detector copy, OUTP to REPDONE took 0.74 ns at tt and 1.24 ns at ss_cold, because small gates drove wire-dominated nets. The drawn comparator's own detector slows from 320 to 507 ps over the same corners, so the copy now has the detector's sizes and slows as it does.

## Faster tap for the latency at the slow corners

TEND comes 19 tap delays after tap 1. With the drawn comparator the 1 mV decision at ss_hot already comes about 3.95 ns after CLK, so the tap delay there must stay under about 80 ps for the latency row. The tap's switches and chain inverter were widened (XMNW and XMNR 0.6 to 1.3 um, XMPO 0.9 to 1.6 um) and the launch gates made faster. dline_line on the extracted line (commit aafb79f) gave t_d of 47.4, 75.5, 75.3 and 31.7 ps at tt, ss_hot, ss_cold and ff_cold, against 64.3, 105, 106 and 42.4 ps before, and dline_order is met at all four.

The tap still slows like a logic gate (1.59 times from tt to ss_hot) while tau ln(V_knee / 1 mV) of the drawn comparator grows 1.33 times. With t_d short enough for the latency at ss_hot, N_1mV rises to 15.2 at tt and 17.6 at ff_cold (track, commit aafb79f, every block extracted), and 1 mV lands at tap 16 or later there.

## Captured DONE at the encoder

With the whole core extracted, `signoff sim signoff/nectime.toml latency --corner ss_hot` (commit aafb79f) read MAG 15 at zero input in one cycle. The zero input's residue decision came 20 ps before TEND. The encoder took DONE high, but the capture strobe had only just started, no Q had risen by TEND, and 16 - ones(Q) gave 15, the largest code for the smallest error. A decision that lands this close to TEND must read the zero bin instead.

The capture block now has a seventeenth latch whose tap is tied high. It is cleared and strobed like the others and carries the load of a Q output, and its output is the channel's DONE, which the encoder registers at TEND. The detector's output is now the channel-internal net DECIDED. A first version took DONE three inverters after the strobe's delay line, which did not cover the latch's own set time and still read MAG 15. With the seventeenth latch the same run read MAG 0 in every zero cycle and the row was met, 4.86 ns at ss_hot and 4.63 ns at ss_cold (commit 3175833, two buffers after the latch; commit d84bdff drives DONE from the latch itself).

## Power of the extracted core

`signoff sim` of the power bench with the comparator, detector and line extracted (uncommitted tree of branch wt-rep after commit 9f9136e, launch gates and tap as at that commit) gave 208.6 uW with the mixed input and 222.5 uW all-zero. A scratch copy of its deck with an ammeter on each block's supply split it as below. The rest of the supply is the reference current, 12 uW.

| Block | Mixed (uW) | All zero (uW) |
|---|---|---|
| Comparator | 60.1 | 61.6 |
| Done detector | 13.3 | 13.4 |
| Delay line with bias and replica | 95.1 | 95.0 |
| Capture latches | 28.2 | 40.6 |

- The line is 76 uW on the schematic. Drawn, every tap's nodes and RSTB carry wiring, and the replica's detector copy is now full size.
- All-zero cycles now decide before TEND, because the drawn comparator's trip point lies a few tenths of a millivolt from zero, so every zero cycle sets and clears most of the 16 latches.
- The line alone takes 95 of the 150 uW. Meeting the row needs a line that stops after the capture and a smaller comparator precharge, not a resize.


## Comparator outputs beside unlike clock tracks

With every drawn block in the channel, the whole `signoff run signoff/nectime.toml` of commit d84bdff found the trip point 0.36 mV from zero at tt and 0.40 mV at ff_cold, over the 0.3 mV of trip_mean, and at ss_cold a zero input read MAG 3 in the latency bench. The comparator fixture alone gave the same trip at tt (offset bench, nominal, 0.359 mV), so the cause was in the drawn comparator. In its channel OUTP lay between DIN and CLKD and OUTN between CLKB and TAIL, 1.29 fF to CLKD against 1.24 fF to CLKB. CLKD rises and CLKB falls as evaluation starts, so the two kicks pushed the outputs apart.

The channel's track order now runs DIP, OUTP, CLKD, CLKB, OUTN, DIN, so that each output lies between its own DI node and one clock track. The offset bench without mismatch (commit 4260adb, comparator and detector extracted) gives 0.086, -0.098, -0.012 and 0.188 mV at tt, ss_hot, ss_cold and ff_cold. Two other orders were tried: CLKD, DIP, OUTP, OUTN, DIN, CLKB gave 0.47 mV and CLKD, CLKB, DIP, OUTP, OUTN, DIN gave -0.79 mV at tt. DRC and LVS pass on the new drawing.

## Channel on the extracted core

signoff/nectime.toml now gives the comparator, the done detector and the delay line their layouts, so every channel bench simulates their extracted netlists (capacitance only) and only the capture latches stay schematic. The reset nodesets name the extracted line's nets (XT0_MID, XREPLICA_DIP), because a nodeset on a missing node stopped ngspice with a syntax error. The line's IREF fault now wires the line's IREF pin apart in the channel, which is still a schematic, since a patch to the line's netlist no longer reaches the extracted line.

On commit 4260adb, with the figures of the whole run of commit d84bdff where the comparator did not change them:

- sign_5mv: no wrong sign at any corner (d84bdff).
- latency: 4.86 ns at ss_hot and 4.63 ns at ss_cold (`signoff sim ... latency`, 4260adb).
- sweep: 10, 10 and 6 codes at tt, ss_cold and ff_cold, trip within 0.21 mV, but +1 mV at tt and every error up to 4.8 mV at ff_cold read the zero bin, so code_monotonic and overdrive_recovery are missed at those corners.
- ramp: no error at tt and ff_cold (4260adb), none at ss_hot and ss_cold (d84bdff).

The misses at tt and ff_cold come from launch tracking. The tap that the latency at ss_hot needs is too short at the fast corners, where the smallest errors then decide after the captured DONE's deadline.

## Offset case without its layouts

The first clean-clone CI run after the channel took the drawn blocks (commit f04aad2) stopped in `make offset-case`, which ran the offset bench before any layout was built: "layout of nectime_comp: there is no file build/layout/nectime_comp.gds". The offset-case and sim targets now depend on layout, as the signoff and corners targets do, and the next run (commit 61a1290) passed.


## Launch tracking: three attempts and the window they leave

code_monotonic and overdrive_recovery miss because the smallest errors at tt and ff_cold decide after the captured DONE's deadline before TEND. Three attempts are recorded:

1. A tap whose fall is limited by its VBN device (commits 9daa4d4 and f324a09, "Tap delay shared with a VBN device" above): N_1mV of 11.5 at tt and 12.3 at ff_cold, but t_d of about 105 ps at ss_hot, so tap 16 and TEND came after the CLK fall and the latency row failed at ss_hot ("Retuned line missed the half period at ss").
2. A faster logic-like tap (commit aafb79f, "Faster tap for the latency at the slow corners"): latency met at 4.86 ns at ss_hot, but N_1mV rose to 15.5 at tt and 17.6 at ff_cold (clean-clone CI run of commit 61a1290, every block extracted), and 1 mV reads the zero bin there.
3. A search for a tap between the two. A scratch deck of 14 taps with the line's IREF diode, reset driver, 5 fF and a latch gate on each tap pin, 1.4 fF of wire on MID as extracted, and the kit's four corners (not committed; the generator and decks are outside the project). The present tap gave t_d of 50.1, 79.7, 80.0 and 33.7 ps at tt, ss_hot, ss_cold and ff_cold, within 6 % of the extracted line, so the deck stands in for it. N_1mV below uses tau ln(V_knee / 1 mV) of the drawn comparator from the same CI run (740, 973, 894 and 563 ps).

| Tap (XMNS, XMNW and XMNR, XMPO, in um) | tt (ps) | ss_hot | ss_cold | ff_cold | ss_hot / tt | ss_hot / ff_cold | N_1mV tt, ss_hot, ss_cold, ff_cold |
|---|---|---|---|---|---|---|---|
| 12/0.5 two fingers, 1.3, 1.6 (present) | 50.1 | 79.7 | 80.0 | 33.7 | 1.59 | 2.36 | 14.8, 12.2, 11.2, 16.7 |
| 6/0.5, 1.3, 1.6 | 55.5 | 86.9 | 87.5 | 38.2 | 1.57 | 2.28 | 13.3, 11.2, 10.2, 14.8 |
| 5/0.7, 1.5, 2.0 | 58.5 | 91.3 | 92.4 | 40.5 | 1.56 | 2.25 | 12.7, 10.7, 9.7, 13.9 |
| 4/0.5, 1.3, 1.6 | 62.2 | 94.9 | 96.7 | 44.9 | 1.53 | 2.11 | 11.9, 10.3, 9.2, 12.5 |
| 4/0.5, 2.0, 2.5 | 63.8 | 93.2 | 96.2 | 48.0 | 1.46 | 1.94 | 11.6, 10.4, 9.3, 11.7 |
| 3.5/0.5, 1.5, 2.2 | 66.8 | 98.6 | 101.9 | 50.3 | 1.48 | 1.96 | 11.1, 9.9, 8.8, 11.2 |
| 12/0.5 two fingers, 1.3, 1.6, chain PMOS fed through a 2/0.5 VBL device | 169.0 | 204.6 | 263.2 | 148.0 | 1.21 | 1.38 | 4.4, 4.8, 3.4, 3.8 |

The window: the latency row holds t_d at ss_hot to about 80 ps, because TEND comes 21 tap delays after the launch (the dummy tap, 16 taps and four guard taps) and its 4.86 ns leave 0.14 ns. N_1mV of 14 or less needs t_d of at least 53 ps at tt and 40 ps at ff_cold. So the tap must slow no more than 1.5 times from tt to ss_hot and 2.0 times from ff_cold to ss_hot, at 80 ps or less at ss_hot. Every tap in the table that tracks that well is 93 ps or slower at ss_hot, which would put TEND near 5.2 ns; every tap fast enough for the latency slows 2.3 times or more from ff_cold. Only a share of the delay set by IREF tracks better, and that share is what makes the tap slow. The guard taps cannot go from four to two, because they cover the capture latches' own delay (about 190 ps at tt).

So the rows stay open with the best figures of attempt 2, which keeps the latency row met. What would close them is a change of structure rather than of size: guard and launch delays made of gates that match the capture latch, so that only the 16 taps carry the slower, IREF-set delay, or a comparator whose t_sat at ss_hot comes down.

## Power bench at the default reltol

The power bench took 212 s of CI's CPU time at reltol 1e-4 for a figure that is an average current. `signoff sim signoff/nectime.toml power --corner tt` on commit e45135f (extracted core) gave 232.2 uW in 237 s at 1e-4 and 231.6 uW in 109 s with `.options reltol=1e-3` in a scratch copy of the deck, so the deck now runs at 1e-3, as the sign and latency decks do. The CPU time goes to the model bench.

## Encoder bench

The encoder is checked in Icarus (`iverilog -g2012`) around the real-number model, with `make logic` (the `logic` command bench, `tclsh tb/run.tcl`). Both benches are built from source on every run. tb/nectime_enc_tb.sv drives the model with inputs taken from its own decision law and tap times, and checks the encoder's outputs in every cycle 1 ns after the CLK rise (the zero bin with VALID low), at the CLK fall where a consumer samples them, and after the CLK fall once the model's latches have cleared (the zero bin with VALID held). It also checks the model's DONE and Q just before TEND. tb/nectime_enc_reset_tb.sv samples the outputs of three encoders every 250 ps under three reset schedules.

The model runs with tau of 150 ps, t_sat and the launch at 2.3 ns, a 50 ps tap with no tap error, TEND at 3.9 ns and a trip point 0.4 mV off zero. Each input is set so that the decision falls halfway between two taps, 25 ps from either, and after tap 16 it falls halfway to the deadline, where the captured DONE sets at TEND.

| Cycles | Case | Expected at the CLK fall |
|---|---|---|
| 578 | 0 to 16 taps fired, each sign, clean and with each of the 16 bits flipped | clean: MAG = min(15, 16 - taps), every code 0 to 15 of both signs seen; one flipped bit: within one code of that |
| 7 | zero input after each sign, eight stray Q bits without a captured DONE, a decision just past the deadline of each sign | the zero bin (SIGN_O 0, MAG 0) with VALID high |
| 7 | TEND lost once and twice in a row | VALID low, right again at the next TEND |
| 10 | reset from unknown, released at 0.2, 2 and 3.5 ns after the CLK rise (before TEND), and at 7 ns | VALID low during reset and in a cycle whose TEND came before the release, right from the next TEND, never inverted |

The bench stops with a fatal error, and the command prints no figure and exits non-zero, unless it ran all 602 cycles and 6,666 planned checks. The same holds for a bench that fails to compile, stops or ends without `$finish`.

`signoff sim signoff/nectime.toml logic --corner tt` on the tree of commit f740e72 (RTL and model in Icarus) gave failures = 0 of 6,666 checks and unknowns = 0 (476, 372 and 472 samples under the three resets).

The planted fault tests/faults/vote_term_dropped.patch drops the outer term of the bubble vote, so a low bit between two high neighbours is no longer mended. On a patched copy of that tree the bench gave failures = 56. We also ran the bench on copies with other slips: tap 8 in place of tap 9 for the top bit (35 failures), the last tap left out of the lowest bit (3), SIGN_O not gated by the captured DONE (1, the decisions past the deadline) and `loaded` set rather than toggled (1,215). A copy whose vote took a zero below the first tap passed, because one tap and no tap both read MAG 15 and a flipped first tap then costs at most one code, as the row allows.

## VALID unknown after a reset that saw no edge

The reset test counts unknown outputs after two resets: rst_n driven from unknown to 0 at 1 ns and released at 17 ns, between a CLK rise and its TEND, and rst_n low from time 0 with no edge and released at 27 ns, after three CLK rises and two TENDs. Neither leaves an unknown output. In the second case the outputs stay unknown under reset until the first CLK rise (VALID, 5 ns) and the first TEND (SIGN_O and MAG, 8.9 ns), because the flops' reset branch only runs on a clock edge when rst_n never fell.

A third encoder has rst_n low from time 0 and released at 2 ns, before any CLK rise or TEND. SIGN_O and MAG load at the first TEND, but VALID stays unknown to the end (528 unknown outputs in 472 samples, VALID in all of them). `loaded` takes the inverse of `cleared` and `cleared` takes `loaded`, so an unknown in the pair never clears in simulation. A real flop resets on the level of rst_n, and even without a reset the pair comes right after one TEND and one CLK rise, so this is a simulation effect, not a silicon fault. A testbench or system model must let rst_n fall, or run both clocks under reset, to see a defined VALID. The encoder is unchanged, and the figure is printed as logic.unknowns_early_release with no row.

The encoder now passes rst_n to its two flops through `always_comb`, which SystemVerilog runs once at time zero after every `always` process has started to wait, so the reset net goes from unknown to 0 at time zero and the flops see the edge. The reset test counts the third encoder in logic.unknowns, which gives 0 in all three schedules (`make logic` on the tree of commit f740e72), and the separate figure is gone.

## Bench variable named after a keyword

The first build of the encoder bench stopped with "Syntax error in variable list". A local variable was named `before`, which is a SystemVerilog keyword. It is now `failures_before`.

## TEND spread as source latency

The first SDC gave TEND a source latency of 0.0 ns early and 2.7 ns late, to carry its 2.0 to 4.7 ns after CLK. OpenSTA then launched the inputs on the late latency and captured them on the early one, and removed none of it as reconvergence pessimism, because source latency lies outside the clock network. The tap-count paths came out 2.7 ns worse than they are (-5.2 ns against -2.5 ns on the synthesised netlist at the slow corner).

TEND's waveform now carries its earliest edge (2.0 ns), which is what binds the path from CLK into `loaded`. Every path from TEND back into CLK (`cleared` and the outputs) is held by `set_max_delay 5.3`, the time left after the latest TEND.

## Reset release against the earliest TEND

With rst_n 2.0 ns after CLK, the release failed recovery at every TEND flop by 0.37 ns at the slow corner, because TEND can come 2.0 ns after CLK. rst_n must leave a flop on CLK, so we now give it 1.0 ns after the CLK rise, and the integration must keep to that. Recovery then passes with 0.63 ns before the tree is built.

## Corner slack in the final report

The flow's report step stopped at the first hook, because this OpenROAD build has no `sta::corners` (its analysis corners are scenes). flow/final.tcl now takes each name in CORNERS through `sta::find_scene` and `sta::worst_slack_scene`, after the extracted parasitics are read.

## Stubborn tiles at 35 % utilisation

At 35 % core utilisation the detailed router was left with three violations after its third pass and cleared them in a stubborn-tile pass that took 85 CPU-seconds, so the whole flow took 190 CPU-seconds. At 25 % it routes clean in the first passes and the flow takes 98 CPU-seconds. The die grows from 11031 to 13891 um^2, most of which is the power ring's margin.

## Tap count between Q and the code register

The code register loads `16 - ones(Q)` at TEND, so the whole tap count lies between the frozen taps and the register. Q and DONE are set together by the capture strobe, and a decision up to tap 16 leaves them settled only 0.2 ns before TEND. On the routed block (commit cabceb2) the count takes 2.4 ns from the Q pins to a MAG flop at the slow corner, so setup misses by 2.27 ns there and by 0.85 ns at fast. The same netlist and parasitics timed with the typical Liberty in an OpenSTA session of our own (not part of the flow) take 1.6 ns.

This is a fault of the encoder, not of the flow, and no placement or sizing can close it. Every decision comes after t_sat, and t_sat lies 1.3 ns before TEND at ss_hot and 0.7 ns before it at tt (doc/corners.md), so a decided cycle would register a count that is still moving at those corners. The channel benches cannot show it, because the encoder runs there in d_cosim without delays. It is the same race as "Captured DONE at the encoder" above, stretched by the depth of the count.

We tried one fix on a scratch copy of the encoder, not committed: Q, DONE and SIGN registered at TEND as they are, and the count made after the register. Through the same flow and constraints it met setup by 0.11 ns and hold by 0.04 ns with no violation. MAG then settles 3.5 ns after TEND at the slow corner, 0.7 ns ahead of a flop on the next CLK rise, but about 8.2 ns after CLK at ss_hot, which is far beyond the 5 ns of the latency row. rtl/nectime_enc.sv is left unchanged, and flow_setup stays open until the encoder and the latency row are settled together.

## Encoder flow

rtl/nectime_enc.sv goes through the stock OpenROAD flow on sg13g2_stdcell at 100 MHz with `make flow`, which runs flow/run.sh and reads the figures from the flow's own final reports (meas/flow.tcl). Everything the flow writes lies under build/flow/. The flow times both Liberty corners in one session with a 5 % derate on cells and nets, early and late.

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| slow (1.08 V, 125 C) | -2.271 | 0.192 |
| fast (1.32 V, -40 C) | -0.848 | 0.137 |

- Route DRC, antenna and unrouted nets: 0.
- Die 117.9 um x 117.9 um (13891 um^2), core 6554 um^2, standard cells 2395 um^2, of which 660 um^2 are buffers that repair added on the unfixable tap-count paths.
- 98 CPU-seconds (81 s user, 18 s system) and 80 s on the wall, with two threads.

The figures come from the routed layout with extracted parasitics, from `signoff sim signoff/nectime.toml flow --corner tt` on commit cabceb2 of branch wt-flow. `make flow` with an empty HOME on commit 9a64cd2, where only comments and the script's checks had changed, gave the same figures in 89 CPU-seconds. doc/encoder_layout.png is the 6_final.gds of the run on cabceb2, drawn by `make flow-png`. The setup miss is the fault of the previous section.

## Tap count after the code register

Commit bfc03c6 takes the fix tried above into rtl/nectime_enc.sv. Q, DONE and SIGN are registered at TEND as they come, and SIGN_O and MAG are decoded from the register. `signoff sim signoff/nectime.toml flow --corner tt` on that commit gave a setup slack of 0.117 ns at slow and 0.111 ns at fast, a hold slack of 0.031 ns and no violation, so flow_setup, flow_hold and flow_violations are met. The logic bench still gives failures = 0 and unknowns = 0, enc_cosim gives 0 errors, and the tap_count_short fault, regenerated for the new line numbers, still gives failures = 11.

The price is time after TEND. MAG[3] arrives 3.60 ns after TEND at the slow corner with the derate (6_finish.rpt of that run), so in silicon the code settles about 8.3 ns after CLK at ss_hot, where TEND comes 4.69 ns after CLK. The latency row reads 4.86 ns there because the channel benches run the encoder in d_cosim without gate delays. Even a register with nothing in front of its outputs would add about 0.6 ns of clock tree, clock-to-Q and output buffer after TEND. A consumer flip-flop on the next CLK rise still has 0.6 ns of slack. The 16 more flip-flops take the block to 187 cells and 2642 um^2 of standard cells in a 9117 um^2 core and a 17429 um^2 die (6_report.json of the same run), and doc/encoder_layout.png is redrawn from it. The gap stands in signoff/pending as latency_with_encoder_delay.

## Model bench: line taps late without the comparator on VBL

The first line run for the model had the line, its replica and the capture latches, with two PMOS gates standing in for the comparator's tail on VBL. Its taps came about 40 ps later than in the channel at tt (tap 1 at 2218 ps against 2177 ps after CLK, both at reltol 1e-4), so the model read up to one code higher than the channel. The comparator's latch tail kicks VBL each cycle, and the replica's tail hangs on the same node. The line run now carries the extracted comparator and detector as its load on VBL and CLK, deciding 10 mV of alternating sign, and tap 1 came at 2175 ps.

## Model bench: timestep too small on the bias at reltol 1e-3

The line run at reltol 1e-3 stopped at 7.08 ns with 'timestep too small', on the gate of the bench's IREF mirror and, with a current source in its place, on IREF itself. The channel at the same reltol ran through, because ngspice lowers trtol to 1 for a deck with XSPICE devices. Every deck of the model bench now sets trtol=1, and the line run takes IREF from a current source. With trtol=1 the comparator run at 1e-3 gave decision times within 3 ps of a run at 1e-4.

## Model bench: vectors stretched in a paused transient

The capture search in the line run kept the tap times in a 16-element vector made while the transient was paused. After the next resume ngspice stretched it onto the grown time scale and the count of captured taps was no longer a scalar ("is not of length 1"), so the search never moved. The search now keeps each tap time in its own scalar, as benches/search.inc does.

## Model bench: reltol 1e-3 against 1e-4 in the channel

The channel's sweep at reltol 1e-4 costs about 12 s a cycle and does not fit the model bench's CPU budget, so the bench runs at 1e-3. At tt (the bench's channel deck by hand, tree of branch wt-model, trip point 0.095 mV) the two settings gave the same trip point and the codes below. At 1e-3 the channel decides up to 20 ps earlier at small errors and its tap delay is 2.5 % longer, so 4 of the 16 codes read one higher and +1 mV decides in time where 1e-4 reads the zero bin.

| Error (mV) | 50 | -50 | 28.6 | -28.6 | 16.4 | -16.4 | 9.35 | -9.35 | 5.35 | -5.35 | 3.06 | -3.06 | 1.75 | -1.75 | 1 | -1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| MAG at 1e-4 | 10 | 9 | 8 | 8 | 6 | 6 | 4 | 4 | 3 | 3 | 1 | 1 | 0 | 0 | zero bin | 0 |
| MAG at 1e-3 | 10 | 9 | 8 | 8 | 6 | 6 | 5 | 5 | 3 | 3 | 2 | 2 | 0 | 0 | 0 | 0 |

The model's parameters come from block runs at the same 1e-3, and the sweep bench of the code rows stays at 1e-4.

## Model bench over its CPU budget at ss_cold

The model bench is given about 180 CPU-seconds at its slowest corner. On commit c8ef6f7 it took 162, 149, 207 and 183 s at tt, ss_hot, ss_cold and ff_cold, after the comparator run lost its 100 mV cycles, the line run went to three capture trials and benches/search.inc to four steps. The channel's 24 cycles were most of it, 6.2 s a cycle at ss_cold, and ngspice runs any deck with XSPICE devices at trtol 1.

The channel's trip point lies within 0.03 mV of the comparator run's own at every corner (0.077 against 0.106 mV at tt, -0.082 against -0.078 at ss_hot, -0.002 against 0.028 at ss_cold, 0.237 against 0.212 at ff_cold). The bench now searches three steps over +-0.3 mV around that point, with the same successive approximation as benches/search.inc but without its four check cycles (benches/model/search.inc, replayed by model::trip). That takes 19 channel cycles in place of 24. On commit 4690181 the bench took 164, 145, 190 and 189 s (doc/model.md), and an earlier run of the same tree took 172 s at ss_cold, so ss_cold and ff_cold stay near the budget and over it on a loaded machine.

## Model agreement on signed codes

The first rule for model.code_error took |model MAG - channel MAG| and counted a lost VALID or a SIGN_O other than the error's sign, in either reading, as 16. That rule judged the channel against the error as well as against the model. On commit 4690181 it gave 16 at ff_cold, where the channel and the model both read the zero bin at +1 to +3.06 mV, and 16 at tt, where the channel's captured DONE for +1 mV came 2 ps after TEND and read the zero bin while the model decided with 12 ps to spare and read MAG 0. Both are the launch-tracking cases that code_monotonic and overdrive_recovery already judge.

The row compares the model with the transistors, so meas/model.tcl now reads each reading as a signed code, +MAG or -MAG by SIGN_O, in which the zero bin and a decision past every tap are both 0, and takes the largest difference. A lost VALID still counts as 16. So that a sweep whose readings are mostly the zero bin cannot pass by agreeing on nothing, a sweep in which the channel reads a non-zero code at fewer than half its errors also counts as 16; the tail fault's channel, which decides after TEND at every error, is such a sweep. model tt: code_error=1, reading_error=16, tau_ps=147.67, t_sat_ps=2159.1, v_knee_mv=133.45, t_d_ps=48.74, t_launch_ps=1909.5, v_os_mv=0.0685, t_tend_ps=3134.6, t_capture_ps=244.8, t_doneq_ps=244.8, capture_point_ps=164.8, capture_span_ps=13.5, fit_rms_ps=17.75, comp_trip_mv=0.106, comp_cpu_s=19.5, line_cpu_s=28.1, channel_cpu_s=121.8, cpu_s=169.3
model ff_cold: code_error=1, reading_error=1, tau_ps=110.1, t_sat_ps=1836.2, v_knee_mv=143.91, t_d_ps=32.58, t_launch_ps=1546.3, v_os_mv=0.1745, t_tend_ps=2375.9, t_capture_ps=154.6, t_doneq_ps=154.6, capture_point_ps=120.5, capture_span_ps=7.9, fit_rms_ps=19.72, comp_trip_mv=0.212, comp_cpu_s=22.8, line_cpu_s=30.4, channel_cpu_s=127.5, cpu_s=180.7
row model_agreement, met on the schematic: 1 codes (at most 1) at tt; 2 values from 1 to 1
Not a sign-off. Schematic of nectime_capture; runs in build/signoff/nectime.sim.model/spec on the tree of commit 5ed3489 gave code_error 1 at both corners, and reading_error, which still counts a sign apart as 16, 16 at tt and 1 at ff_cold.

## CPU time with the model bench

The clean-clone CI run of commit 8d10a04 (the model bench, logic bench and flow in, every configuration whole) passed, but took 174 CPU-minutes (10,387 s user and 59 s system time from `/usr/bin/time -v`) against 150. The model bench took 727 s over its four corners and the flow 88 s. Every channel bench also ran 20 to 35 % slower than in the run of commit 61a1290 (the ramp at tt 452 s against 342 s). The same ramp run alone on this machine afterwards took 410 s on the current tree and 423 s on a worktree of commit 61a1290, so the machine itself was slower that day, not the design.

To bring CI back within its budget:

- The ramp of the function rows runs at reltol 1e-3. At tt it gave the same VALID and signs as at 1e-4 in all 33 cycles and five codes one higher, in the same order, in 171 s against 410 s (`signoff sim` on a scratch copy of the deck).
- The sweep's search spans +-2 mV in 8 steps (16 uV) where it spanned +-20 mV in 12 steps, so the sweep has 48 cycles where it had 52. At tt it gave the same figures as the CI run (code_count 10, one reversal, one recovery miss) and a trip point of 0.079 mV against 0.088 mV, in 545 s on a loaded machine.
- The offset search spans +-16 mV in 13 steps (4 uV, ten times the row's sigma) where it spanned +-128 mV in 16 steps. At tt the sigma of the 30 samples was 1.4035 mV against 1.4037 mV in the CI run.
- The sign bench stays at reltol 1e-3 with trtol 1. With `set xtrtol=7`, and again with 2, ngspice stopped at tt with "timestep too small" (at 17 ns and at 447 ns), so that bench keeps the trtol that the XSPICE encoder imposes.

## Low V_REF at ss_cold

The ramp of the function rows with V_REF at 0.45 V (`signoff sim signoff/nectime.toml ramp --corner ss_cold --at vref=0.45`, tree of commit 426d5b9, extracted core) gave no TEND before the CLK fall in its first two cycles, and later cycles read codes well above those at 0.6 V (1 mV read MAG 5 and 6). At 0.5 V and up to 0.8 V the ramp gave no error at all four corners. The cause was not run down; the higher codes point to a slower launch replica at the low common mode. The datasheet therefore gives 0.5 to 0.8 V as the usable V_REF range.

## ss_cold margin of the encoder cells

The kit has no Liberty at ss_cold (ss, 1.08 V, -40 C), so the flow's slow figure (ss_hot) gets a margin from the kit's own cell netlists. benches/cell_ratio.sp is a chain of inv_1, nand2_1, nor2_1, a21oi_1, o21ai_1, nand3_1 and an output buf_2, the cells that Yosys and ABC chose at the slow Liberty for a sketch of the majority, edge and 16-to-4 decode. Each net drives the next cell and two copies of it with a 3 fF wire estimate, the buffer drives four inv_1, and the input comes from a buf_2. benches/cell_ratio.tcl runs it at both slow corners with the models, vdd and temperature from the locked limits and prints the larger of the rising and falling ratios.

`tclsh benches/cell_ratio.tcl` (`make cell-ratio`) on the tree of commit 26c4312, kit cell netlists with no extraction:

| corner | rising input | falling input |
|---|---|---|
| ss_hot | 1078.4 ps | 1400.4 ps |
| ss_cold | 1075.3 ps | 1408.5 ps |
| ratio | 0.9971 | 1.0058 |

The ratio is 1.006, because 1.08 V is close to the point where the cells' drive hardly changes with temperature. The same deck through `signoff sim` at ss_hot and ss_cold (a scratch copy of signoff/nectime.toml with the deck as a bench) gave the same delays to the last printed digit, so the runner's header matches the sign-off tool's corners. Each run takes about 1.4 s of CPU.

The chain averages over its stages, and single stages spread more. A scratch copy of the two run decks with a measure on every stage gave ss_cold over ss_hot from 0.959 (o21ai_1, output rising) to 1.042 (nand3_1, output falling through its three NMOS in series), and 1.032 for the falling output of the buf_2. A path made mostly of falling stacked NMOS stages can therefore be up to about 4 % slower at ss_cold, which is 50 ps on the 1.2 ns budget. Without the wire estimates the chain ratio was 1.0017.

The first routed build of the decoding encoder (commit f740e72) used buf_1, buf_2, nor2b_1, o21ai_1, a21oi_1 and xor2_1 most, and its slowest path at the slow Liberty ran through an input buf_1, nor2b_1, a221oi_1, nand4_1, a21oi_1 and an output buf_2. The chain now follows that path, with o21ai_1 and xor2_1 put in before the output buffer. `tclsh benches/cell_ratio.tcl` on that tree gave 1718.9 and 1816.7 ps at ss_hot and 1738.1 and 1827.8 ps at ss_cold for a rising and a falling input, a ratio of 1.0112, in 3.4 s of CPU a corner.

## Encoder decoded from the capture latches

The registered encoder ("Tap count after the code register") settled MAG 3.6 ns after TEND at the slow corner, and even a register with nothing behind it would cost about 0.6 ns of clock tree, clock-to-Q and output buffer. The output contract allows 1.2 ns from TEND, so the decode now comes straight from the capture latches, which hold from the decision until the line clears after the CLK fall, and TEND clocks VALID alone.

- A 3-input majority vote per tap, with a zero above tap 16, turns a single flipped bit into a clean thermometer one tap longer or shorter.
- The index of the last voted one is read off the thermometer bit by bit (bit 3 is tap 9, bit 2 is tap 5 without tap 9 or tap 13, and so on), so there is no priority chain. MAG is its complement, which gives min(15, 16 - taps).
- The captured DONE gates SIGN_O and MAG, so a cycle without it is the zero bin.
- The code is now also the zero bin before the decision and after the latches clear. The channel benches therefore read the outputs at the CLK fall, where the consumer samples them, instead of just before the next CLK rise, and the model's sweep prints its code at the CLK fall. The model captures a decision only when its captured DONE sets by TEND, as the strobe that TEND cuts does.

`signoff sim signoff/nectime.toml latency --corner ss_hot,ss_cold` on the tree of commit 2ff4669 (extracted core, encoder in d_cosim) gave ready times of 4.95 and 4.63 ns. The 4.95 ns cycle is a zero input whose residue decided 0.17 ns before TEND at ss_hot. Its captured DONE rose 0.29 ns after TEND, so SIGN_O went high 4.95 ns after CLK, with MAG 0 either way.

## Output contract in the flow

flow/constraint.sdc now states the contract. TEND is a clock of CLK's period whose source latency runs from its earliest (2.3 ns, below the 2.38 ns of ff_cold in model/parameters.txt) to the 3.5 ns that the budget allows at the slow corners, both in flow/config.mk. Q, DONE and SIGN are inputs that settle by TEND. SIGN_O, MAG and VALID are due at the CLK fall less 0.2 ns for a consumer flip-flop's set-up, and must hold for 0.16 ns after it. The hold check takes the inputs' clearing as a launch from the CLK fall, 0.5 ns after it. SIGN falls first, 0.64 ns after the fall at ff_cold, in a copy of the latency deck with SIGN, Q and the detector output saved (tree of commit 09ed383, extracted core). The same run gave the Q and captured-DONE rise times at ss_hot (20 to 80 %, up to 0.26 ns), which the SDC takes as their input transition.

Three things had to change on the way:

- With TEND's waveform at 0 and its latency as source latency, OpenSTA timed the path from `cleared` (CLK) into `loaded` (TEND) against the next cycle's TEND. A multicycle of 0 from CLK to TEND puts it back on the same cycle's edge, 2.3 ns after the CLK rise.
- The decode is about half the cells of the registered encoder, and the default 25 % utilisation gave a core too small for the platform's TopMetal straps (PDN-0185). The die is now fixed at 120 um by 120 um with an 85 um core.
- With the port buffers of the stock flow, the slowest path (q input buffer, nor2b, a221oi, nand4, a21oi, output buf_2) missed set-up by 18 ps at the slow corner. The outputs now go unbuffered, because each output drives only the consumer's flip-flop, and the inputs keep their buffers, so that each capture latch output drives one buffer as it was sized for. Without any port buffer a Q pin drove six gates (20 fF), which the input transition from the channel would not describe.

`signoff sim signoff/nectime.toml flow --corner tt` on commit 4bcf8e7 (routed encoder, 5 % derate):

| Corner | Setup slack (ns) | Hold slack (ns) | TEND to outputs (ns) |
|---|---|---|---|
| slow (1.08 V, 125 C) | 0.124 | 0.567 | 1.076 |
| fast (1.32 V, -40 C) | 0.742 | 0.310 | 0.458 |

With the ss_cold ratio of 1.0112 (benches/cell_ratio.tcl), TEND to outputs is 1.088 ns, against 1.2 ns. Route DRC, antenna and unrouted nets are 0. The block has 91 cells and 1034 um^2 of standard cells.

## Captured DONE sets last

SIGN_O and MAG are now decoded straight from Q1 to Q16 and gated by the captured DONE (DONEQ), with no register between. A decision that lands on TEND cuts the strobe of all 17 latches at once. DONEQ came from a seventeenth copy of a Q latch on the same strobe, so with mismatch it could set while any number of Q latches had not, and the encoder would read a middle code (MAG 8 for an error of tens of uV). In the nominal schematic the 17 latches are identical, so the race shows only as DONEQ and every Q between levels together. A scratch run of an early version of the new bench on the tree of commit 38438d7 (tt, 3 ps steps) had about 15 such cycles.

The first fix gave DONEQ a latch of its own (nectime_capture_last, commit 23eb1aa):

- It was set by STROBED, STROBE delayed by two minimum inverters, and only while TENDB was high. Its window started two gates after STROBE and, when TEND cut it, ended two gates before STROBE did.
- Its set stack was the narrowest device, because its gates swing rail to rail while STROBE peaks near 0.8 VDD (1.0 V at tt, 0.89 V at ss_cold).
- Its keeper and output were those of a Q latch.

Two other versions failed before it, both in scratch copies of the deadline bench:

- A Q latch with STROBED on its D input, so that it conducts only while STROBE and STROBED overlap. At ss_cold the minimum inverters delay STROBED so far that the overlap with the low STROBE never sets DONEQ, even uncut (its XB fell only to 0.79 V).
- A fast latch (full-speed keeper with a DONE footer, 0.6 um stack, STROBED and TENDB). It resolved sharply at tt (one unsettled cycle in 4 ps steps), but at ss_cold it overtook Q latches that were still settling, 9 middle codes.

### Deadline bench

benches/capture_deadline.sp drives the capture cell alone through the detector's DONE buffer (20 fF DECIDED wire) and the line's TEND gates (5 fF and a flip-flop clock pin). Its 16 taps are held high by tap-pin inverters, and Q and DONEQ carry 5 fF and a kit inverter each. DONE walks across TEND in 6 ps steps in one transient, from a lead of 540 ps to -20 ps. Each cycle is read 250 ps after TEND, because the gate-only decode takes about 0.95 ns of the 1.2 ns from TEND at the slow Liberty corner with the derate. A cycle reads the zero bin (DONEQ below 0.3 VDD), MAG 0 (DONEQ and every Q above 0.7 VDD), a middle code (DONEQ above VDD/2 while a Q is below it) or unsettled. set_last_margin_ps is the lowest lead at which DONEQ reads high less the lowest at which every Q does.

Runs of `signoff sim signoff/nectime.toml capture_deadline --corner X` on commit 23eb1aa (capture cell schematic, no mismatch):

| Corner | Zero bin | MAG 0 | Unsettled | Middle codes | Set-last margin (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 34 | 59 | 2 | 0 | 102.3 | 76 |
| ss_hot | 57 | 25 | 13 | 0 | 120.1 | 57 |
| ss_cold | 60 | 18 | 11 | 6 | -36.0 | 66 |
| ff_cold | 23 | 72 | 0 | 0 | 71.9 | 82 |

The row capture_deadline holds tt and ss_hot. No mismatch run has been made yet.

### Open: Q latches settle slowly at ss_cold

At ss_cold a Q latch takes about 700 ps from DONE to 0.7 VDD even with a full strobe. STROBE peaks at 0.82 VDD, and after it the weak keeper finishes the set alone. A strobe cut some 370 ps after DONE leaves every Q near mid-rail 250 ps after TEND, and DONEQ, set less but from a cleaner state, already reads high in six cycles. The cure is a strobe that reaches the rail, which moves the capture point and so the launch delay. It stands in signoff/pending as capture_deadline_ss_cold.

### Resolution of the race

benches/capture_tau.sp finds the lead at which DONEQ stops setting by bisection, then times DONE to DONEQ 0.1 ps, 1e-3 ps, 1e-5 ps and 300 ps beyond it. tau comes from the 0.1 ps and 1e-5 ps points, T_0 from the 0.1 ps and 300 ps points, and law_error_ps is how far the 1e-3 ps point lies off that log law. Runs of `signoff sim signoff/nectime.toml capture_tau --corner X` on commit 23eb1aa:

| Corner | Critical lead (ps) | tau (ps) | T_0 (ps) | DONE to DONEQ, 300 ps off (ps) | Law error (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 173.2 | 77.8 | 21.1 | 326 | 0.4 | 106 |
| ss_hot | 294.2 | 160.2 | 41.7 | 545 | 5.0 | 106 |
| ss_cold | 312.8 | not resolved | | | | 113 |
| ff_cold | 110.9 | 43.9 | 15.5 | 210 | -5.4 | 115 |

At ss_cold DONEQ did not set 0.1 ps beyond the critical lead that the bisection had found, so the outcome is not monotonic at that scale there. The cause was not run down. The datasheet's MTBF table still uses the register flip-flop and is not yet redone with these figures.

The search was first written as one transient, pausing in each reset phase to alter the DONE source. The critical lead then moved by more than 1e-3 ps from cycle to cycle, so each step now is its own short transient from the reset state. Values passed through `$&` carry six digits, which limits alterparam to about 1e-15 s on a lead of 1e-10 s. The bench therefore splits the lead into a coarse and a small fine parameter. benches/flop_tau.sp passes its lead in one parameter, so its point 1e-5 ps from the critical lead is not resolved.

### Power of the first fix

`signoff sim signoff/nectime.toml power --corner tt` (drawn comparator, detector and line, schematic capture) gave 231.61 uW on a copy of the tree of commit 38438d7 and 231.87 uW on commit 23eb1aa, with the mixed input the larger of the two. The rise was the two inverters and the narrow stack, which switch in every captured cycle, and the extra gate on TENDB.

### A latch whose tap is TENDB

The two inverters are not needed for the order. DONEQ is now a seventeenth plain capture latch whose tap is TENDB (commit 6bc2571). TEND ends its set two gates before it ends STROBE (TENDB against TENDB, PULSEB and STROBE), so a cut strobe gives it less time than any Q latch whose tap was high, and an uncut strobe sets it exactly as it sets a Q latch. The only added load is one latch gate on TENDB. Two variants were run on the way, each a scratch edit of the same tree:

- The narrow latch of commit 23eb1aa set by DEL2 (DONE delayed two gates) and TENDB, without the two inverters: no middle code at ss_cold either, but 233.02 uW, because DEL2's extra gate widens STROBE.
- The narrow latch set by STROBE and TENDB: 231.68 uW, but at ss_cold the narrow stack under STROBE's 0.89 V never set DONEQ, so every cycle read the zero bin.

Runs on commit 6bc2571 (`signoff sim signoff/nectime.toml capture_deadline --corner X`, then `power` and `capture_tau`):

| Corner | Zero bin | MAG 0 | Unsettled | Middle codes | Set-last margin (ps) |
|---|---|---|---|---|---|
| tt | 27 | 66 | 2 | 0 | 66.7 |
| ss_hot | 43 | 37 | 15 | 0 | 36.1 |
| ss_cold | 54 | 17 | 22 | 2 | -36.5 |
| ff_cold | 18 | 76 | 1 | 0 | 47.6 |

The margin is smaller than with the narrow latch (102 and 120 ps at tt and ss_hot), because the window now starts with STROBE. With mismatch, a Q latch 36 ps slower than DONEQ at ss_hot would be needed for a middle code, and no mismatch run has been made yet. ss_cold still reads middle codes, for the reason given above under "Open: Q latches settle slowly at ss_cold".

Power at tt is 231.80 uW (mixed input, 202.31 uW all zero), 0.19 uW above the 231.61 uW of commit 38438d7. That is the charge of the latch gate on TENDB, which toggles in every cycle. It has not been paid back elsewhere.

| Corner | Critical lead (ps) | tau (ps) | T_0 (ps) | DONE to DONEQ, 300 ps off (ps) | Law error (ps) |
|---|---|---|---|---|---|
| tt | 130.2 | 80.7 | 25.8 | 293 | -0.8 |
| ss_hot | 213.6 | 166.7 | 31.5 | 476 | 3.9 |
| ss_cold | 256.0 | not resolved | | 623 | 25.2 |
| ff_cold | 83.2 | 47.9 | 8.0 | 186 | 6.0 |

At ss_cold the delay from DONE to DONEQ no longer grows near the critical lead (1375, 1426 and 1426 ps at 0.1, 1e-3 and 1e-5 ps beyond it), so the log law does not hold there and no tau is given. DONEQ settles within about 1.43 ns of DONE there, which is far slower than a consumer at the CLK fall can wait.

### Consumer flip-flop

benches/flop_tau.sp passed its lead in one parameter, so its points 1e-5 ps from the critical lead were rounded onto the critical lead itself, and the register's tau of 35 to 172 ps in the datasheet was not resolved. The bench now splits the lead into a coarse and a fine part, as benches/capture_tau.sp does, and times the kit's sg13g2_dfrbpq_1 as a consumer of the outputs. `signoff sim signoff/nectime.toml flop_tau --corner X` on the tree of commit 6bc2571:

| Corner | Critical lead (ps) | tau (ps) | T_0 (ps) | Clock to Q, 300 ps off (ps) |
|---|---|---|---|---|
| tt | 136.1 | 61.3 | 11.1 | 155 |
| ss_hot | 197.3 | 113.1 | 19.0 | 245 |
| ss_cold | 201.1 | 183.7 | 123.2 | 252 |
| ff_cold | 107.1 | 35.0 | 6.7 | 101 |

## Where t_sat went: the latch's climb

We timed the comparator with its detector on the extracted comparator, with the comparator bench's loads (45 fF on DONE, 1 kOhm and 0.5 pF on each pin), for +300 mV and -300 mV after a warm-up cycle. The deck was a scratch copy of benches/comp_tau.sp with CLKD, DIP, DIN, LAT and the outputs saved, run with `signoff sim` on a scratch copy of signoff/nectime_comp.toml at commit cc3cea2 (current-source tail). Times are from the CLK rise at VDD/2, the winning side's nodes, in ns:

| Event | tt +300 | tt -300 | ss_hot +300 | ss_hot -300 |
|---|---|---|---|---|
| CLKD at VDD/2 | 0.10 | 0.10 | 0.15 | 0.15 |
| winning DI node at VDD/2 | 0.44 | 0.56 | 0.74 | 0.87 |
| winning output at 0.3 V | 0.97 | 1.07 | 1.41 | 1.44 |
| winning output at VDD/2 | 1.29 | 1.38 | 1.73 | 1.73 |
| DONE at VDD/2 | 1.72 | 1.82 | 2.36 | 2.36 |

LAT rose within 0.1 ns of the CLK rise, so the tail was on long before the reset devices let go. At ss_hot 0.67 ns went from the DI node at VDD/2 to the output at 0.3 V, and another 0.95 ns from there to DONE, with the winning output slewing at about 1 V/ns on the 40 uA tail into some 50 fF. The climb and the slew on the tail current were two thirds of t_sat, as the review found. This bench reads less than the channel did (2.15 and 2.98 ns), because the channel carries the capture latches and its own wiring on DONE.

## Switched stage-2 tail

We tried each lever for t_sat alone in one short schematic deck (scratch, build/levers), the comparator with its detector, 5 fF on each output and 45 fF on DONE, cycles at +300, -300, +1, -1, 0 and 0 mV, at the four corners. Comparator power is over the four decided cycles (mixed) and over the two zero cycles:

| Lever | t_sat tt (ns) | t_sat ss_hot | t_sat ss_cold | t_sat ff_cold | t(1 mV) - t_sat, tt | Power tt, mixed / zero (uW) |
|---|---|---|---|---|---|---|
| current-source tail, 40 uA (as drawn) | 1.67 | 2.17 | 1.93 | 1.45 | 0.67 | 51.7 / 58.3 |
| outputs reset to a shared NMOS diode | 1.59 | 2.17 | 2.03 | 1.35 | 0.41 | 49.2 / 55.1 |
| the same with 0.15 pF on the diode | 1.47 | 2.01 | 1.81 | 1.27 | 0.58 | 49.0 / 55.2 |
| current-source tail, 80 uA | 1.17 | 1.66 | 1.41 | 0.94 | 0.57 | 55.2 / 64.4 |
| diode reset with 80 uA | 1.24 | 1.82 | 1.70 | 0.93 | 0.30 | 50.9 / 58.5 |
| switch to VDD, latch PMOS 6 um | 0.77 | 1.19 | 0.99 | 0.54 | 0.42 | 68.2 / 83.3 |
| switch to VDD, latch PMOS 3 um | 0.84 | 1.33 | 1.08 | 0.59 | 0.46 | 61.3 / 72.5 |
| 2 um switch, latch PMOS 6 um | 0.87 | 1.36 | 1.14 | 0.60 | 0.48 | 59.4 / 71.8 |

Resetting the outputs to a diode did little, because the shared diode node rose to 0.3 to 0.4 V with the tail current while both reset devices still conducted, and held the two outputs together through the handover. A larger current-source tail only scaled the slew. Only the switch reached the budget, because the latch PMOS see nearly all of VDD while the outputs are low and charge them at several times the regeneration current. Its cost is the crowbar current at the metastable level, which the PMOS width sets, so we took the 3 um PMOS. The offset search (`signoff sim` of benches/offset.sp on a scratch schematic configuration, 30 samples at tt) gave 2.09 mV for the current-source tail, 1.86 mV with the 6 um PMOS and 1.64 mV with the 3 um PMOS: the stronger latch took the handover no worse.

The switch also removes the comparator's only use of VBL, so the comparator has no bias input now.

On the extracted comparator (`signoff run signoff/nectime_comp.toml` at commit 7f94685, benches/comp_tau.sp):

| Corner | t_sat (ns) | tau (ps) | Comparator power (uW, worse of mixed and zero) | Current at the metastable point (uA) |
|---|---|---|---|---|
| tt | 0.940 | 90.6 | 76.6 | 155 |
| ss_hot | 1.482 | 146.8 | 61.6 | 123 |
| ss_cold | 1.199 | 138.8 | 54.3 | 103 |
| ff_cold | 0.656 | 59.4 | 98.5 | 152 |

The chain deck above, rerun on commit 7f94685, now reads (ns):

| Event | tt +300 | tt -300 | ss_hot +300 | ss_hot -300 |
|---|---|---|---|---|
| CLKD at VDD/2 | 0.09 | 0.09 | 0.14 | 0.14 |
| winning DI node at VDD/2 | 0.44 | 0.56 | 0.73 | 0.86 |
| winning output at 0.3 V | 0.51 | 0.62 | 0.83 | 0.94 |
| winning output at VDD/2 | 0.61 | 0.72 | 0.98 | 1.08 |
| DONE at VDD/2 | 0.88 | 1.00 | 1.44 | 1.53 |

The climb is gone: the output reaches 0.3 V within 0.1 ns of its DI node at VDD/2. The largest parts left at ss_hot are stage 1's fall (0.59 ns from CLKD) and the detector (0.46 ns from the output at VDD/2 to DONE), which is the next lever if t_sat needs margin at ss_hot.

The planted fault on the tail became the same kind of slip in the new tail: tests/faults/tail_narrow.patch draws the switch 1 um wide, so the switch limits the climb again (t_sat 1.66 ns at ss_hot on the schematic lever deck), and the new row comp_t_sat must catch it.

### Offset of the switched-tail comparator

A latch that climbs fast regenerates its own mismatch sooner, so the offset was run again. `signoff sim signoff/nectime.toml offset` on commit 7f94685 (extracted comparator, 30 mismatch samples) gave a sigma of 1.36 mV at tt, 1.60 mV at ss_hot and 1.29 mV at ss_cold, against 1.40, 1.52 and 1.19 mV for the current-source tail. For the breakdown, scratch schematic copies of the comparator and detector set mm_ok=0 on every device outside one group, and the same offset bench ran 30 samples at tt for each:

| Group | Current-source tail (4 seeds, cell of 6fe45eb) | Switched tail (30 samples, cell of 7f94685) |
|---|---|---|
| Input pair | 0.74 mV | 1.00 mV |
| Stage-1 tail, precharge and clock buffer | 0.02 mV | 0.02 mV |
| Latch PMOS | 0.97 mV | 0.56 mV |
| Latch NMOS | 0.18 mV | 0.10 mV |
| Reset devices | 0.40 mV | 0.81 mV |
| Stage-2 tail switch | 0.00 mV | 0.00 mV |
| Done detector | 0.13 mV | 0.03 mV |
| All devices, schematic | not run | 1.64 mV |

The latch PMOS now matter less, because they see nearly all of VDD during the handover and their threshold mismatch is a smaller part of their current. The reset devices matter more: the outputs now rise within 0.1 ns of the DI nodes passing VDD/2, so the imbalance is made while the reset devices are still in their sensitive range. The root sum of the groups is 1.41 mV; the two columns come from different sample counts, so only their order of size compares.

## Systematic offset of the mirrored comparator core

Commit 7f94685 took the four VBL tail units and their columns out of the core. The drawn comparator then tripped off zero with no mismatch: the offset bench without mismatch (benches/offset.sp through a scratch configuration that takes the drawn comparator, detector and line from build/layout, `signoff sim build/offnom/c.toml offnom --corner CORNER`, extracted, tree of commit b9ed0a4) gave -0.219, -0.281, -0.199 and -0.184 mV at tt, ss_hot, ss_cold and ff_cold, against 0.00005 mV on the schematic at tt.

The cause was the clock buffer, split over the two ends of the core. The CLK inverter stood on the left, so its CLK riser lay beside DIP and OUTP, and the CLKD inverter stood on the right. In the channel OUTP took the lowest track and OUTN the next, so DIN had to go one track above DIP, next to CLKD. Extracted, DIP carried 0.18 fF to CLK and DIN none, and DIN carried 0.58 fF to CLKD against 0.40 fF on DIP. Without the tail columns these couplings no longer cancelled. Scratch copies of extracted tt decks with single capacitors edited show how much each kind of asymmetry is worth:

| Asymmetry | Trip shift |
|---|---|
| CLKD to one DI node | about 2.3 mV/fF |
| Load on one DI node (to VSS) | about 0.85 mV/fF |
| Load on one output (to VSS) | about 1.2 mV/fF |
| LAT or CLKD to one output | 0.2 to 0.3 mV/fF |

The DI numbers come from the drawing of commit b9ed0a4, the output numbers from an uncommitted trial drawing of the new core. The DI side must therefore match within a few hundredths of a femtofarad, and the outputs within about 0.1 fF.

The core is now drawn as a mirror image about its middle column. XMC1 over XMR1 and XMC2 over XMR2 stand at the two ends with their rail contacts outward, the latch next to them, and the clock buffer and both tails in the middle, the CLK inverter on the middle column. The CLKD track then runs from one precharge gate to the other and reaches DIP and DIN alike. DIP and DIN share the lowest track, one at each end. The outputs lie on either side of the short CLK track, and CLKD and CLKB lie three and four tracks above OUTN. The builder's `alone` option gives every net but DIP, DIN and CLKD a track of its own, so no middle net lands on the DI track. lib.tcl is unchanged.

Trip with no mismatch, same bench and configuration, extracted:

| Corner | Before (b9ed0a4) | After (ea7d3d1) |
|---|---|---|
| tt | -0.219 mV | -0.039 mV |
| ss_hot | -0.281 mV | -0.059 mV |
| ss_cold | -0.199 mV | -0.039 mV |
| ff_cold | -0.184 mV | -0.023 mV |

Couplings that differ between the two sides, extracted at tt (Magic, capacitance only):

| Pair of nets | Before (b9ed0a4) | After (ea7d3d1) |
|---|---|---|
| CLK to DIP / DIN | 0.18 / 0.00 fF | 0.00 / 0.00 fF |
| CLKD to DIP / DIN | 0.40 / 0.58 fF | 0.22 / 0.22 fF |
| CLKB to DIP / DIN | 0.08 / 0.16 fF | 0.00 / 0.00 fF |
| CLK to OUTP / OUTN | 0.20 / 0.00 fF | 0.12 / 0.12 fF |
| CLKD to OUTP / OUTN | 0.27 / 0.53 fF | 0.23 / 0.17 fF |
| CLKB to OUTP / OUTN | 0.09 / 0.33 fF | 0.13 / 0.12 fF |
| VSS to OUTP / OUTN | 1.77 / 1.61 fF | 2.02 / 1.80 fF |
| LAT to OUTP / OUTN | 0.59 / 0.58 fF | 0.83 / 1.19 fF |
| TAIL to OUTP / OUTN | 0.24 / 0.18 fF | 0.10 / 0.21 fF |
| VSS to DIP / DIN | 3.41 / 3.38 fF | 3.71 / 3.63 fF |

Wiring of each net, same extractions:

| Net | Before (fF) | After (fF) |
|---|---|---|
| OUTP / OUTN | 6.68 / 6.81 | 6.58 / 6.79 |
| DIP / DIN | 16.14 / 16.23 | 15.70 / 15.64 |
| CLK | 2.05 | 2.40 |
| CLKB | 7.30 | 6.52 |
| CLKD | 7.44 | 8.58 |
| LAT | 4.02 | 6.45 |
| TAIL | 22.19 | 22.25 |
| All nets | 85.6 | 86.8 |

The block is 30.86 um x 36.33 um (1162.8 um^2 by LVS) against 30.86 um x 35.78 um (1145.5 um^2), one channel track taller. `signoff run signoff/nectime_comp.toml --only drc,lvs` passes at commit ea7d3d1. comp_tau (`signoff sim signoff/nectime_comp.toml comp_tau --corner ss_hot,tt -j 2`, extracted, tree of commit ea7d3d1) gives t_sat of 1.478 ns at ss_hot and 0.937 ns at tt, against 1.482 and 0.940 ns before, with no wrong sign.

What is left is the outputs' vertical neighbours, which one channel of single tracks cannot make equal. OUTP lies nearer the NMOS row and carries 0.23 fF more to VSS, and OUTN lies nearer LAT and TAIL. DIP also carries 0.08 fF more to VSS than DIN. We did not find where: a trial that drew the stack's left-hand rail joins on both sides did not change it.

Two other channels were drawn on the same columns (extracted, same bench):

- CLKD between the outputs (commit 25cba85) gave -0.012, -0.023, -0.023 and 0.000 mV, but each output carried 1.5 fF to CLKD, and OUTP and OUTN grew to 7.06 and 7.33 fF.
- The outputs on neighbouring tracks with the clocks above them (not committed) gave -0.004, -0.012, -0.012 and 0.004 mV, but their mutual coupling rose to 3.2 fF, and OUTP and OUTN grew to 7.20 and 7.31 fF.

Both kept the clock couplings equal. We kept the drawing whose outputs carry no more wiring than before.

### A zero input on tap 15

With the mirrored core of commit ea7d3d1 and the line of commit 8e1c6ac, the latency bench (`signoff sim signoff/nectime.toml latency --corner ss_hot`, tree of commit 832aea2 with that line merged) read a zero input as MAG 1: the trip of -0.059 mV at ss_hot put its decision about 2.5 tau after a 1 mV error, at tap 15, where MAG 0 is due. The outputs' own neighbours were the last asymmetry, so OUTP and OUTN now lie side by side with every clock track above them. The offset bench without mismatch (scratch configuration, extracted comparator) gives a trip of 0.00005, -0.0039, -0.0039 and 0.0118 mV at tt, ss_hot, ss_cold and ff_cold. OUTP and OUTN carry 7.2 and 7.3 fF of wiring (6.6 and 6.8 fF before), and `signoff run signoff/nectime_comp.toml` passes with t_sat 0.940, 1.483, 1.200 and 0.655 ns.
## Line for the switched-tail comparator

The comparator's stage-2 tail became a switch to VDD in commit 7f94685, and the line of that commit no longer fitted it. `signoff sim signoff/nectime.toml track --corner tt` on that commit (extracted core) put t_sat at 1343 ps but tap 1 at 2217 ps, because the replica still climbed on its VBL current source, and every error of 1 to 50 mV read the zero bin. The power row was 223.72 uW (all-zero input, 221.64 uW mixed) in `signoff sim signoff/nectime.toml power --corner tt` on the same commit. Both are the reference for the changes below.

The line now has no VBL branch or port. Its bias is the IREF diode alone, at 5 uA with the diode at half width, so VBN and the taps are where they were at 10 uA and the reference costs 6 uW less.

Unless a run is named, the figures below come from a scratch copy of the track deck with eight cycles (+300, -300, +50, -10, +5, -2, +1 and -1 mV), run by `signoff sim` on the extracted line at each corner, on uncommitted trees between commits 7f94685 and 08d4471.

### Replica lead

The lead is LAUNCH less the detector's DONE at 300 mV in the channel, both polarities averaged. The replica first took the comparator's new scheme at a quarter scale (switch 1.5 um, latch PMOS 0.75 um in two fingers), behind the four launch gates.

| Replica | tt (ps) | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Quarter scale, four launch gates | 367 | 603 | 552 | 237 |
| Switch 3 um, two launch gates | 285 | 473 | 423 | 185 |
| Latch at 0.35 of the comparator, tail 0.45 um | 141 | 227 | 234 | 89 |
| Latch at 0.55, tail 0.5 um | 87 | 126 | 150 | 59 |
| Latch at 0.73, switch 4 um, tail 0.6 um | 45 | 46 | 82 | 37 |
| The same with DIN's last pair unit held off as well | -31 | -72 | 0 | -21 |
| Latch at 0.73, detector copy ends in the launch inverters (commit 1462bea) | -14 | -49 | -10 | -1 |
| Stage 1 at half width | 205 | 267 | 239 | 172 |

- The drawn replica at a quarter scale decided about 27 % later than the comparator at every corner. Timing its nodes against the comparator's showed that stage 1 and the latch both carried the extra delay, because their wiring does not shrink with the devices.
- The logic gates between the replica and LAUNCH slow 1.7 times from tt to ss_cold, while the comparator slows 1.34 times there, so each gate added lead at ss_cold. The detector copy now ends in the two launch inverters, at the detector's own sizes, and nothing else lies between the replica and the line.
- Holding DIN fully off moved ss_hot more than the other corners, and a half-width stage 1 was slower than the comparator by 200 ps, again through its wiring. Neither was kept.

The lead is within 14 ps at tt, ss_cold and ff_cold, but 35 ps earlier at ss_hot, against half a tap of 18 to 42 ps. Of the replica's parts, stage 1 is the one that varies, at 0.91 of the comparator's stage 1 at ss_hot and 0.98 at ff_cold.

### Tap

N_1mV is counted from LAUNCH to the captured 1 mV decision. We took the time it covers, t_1mV - t_LAUNCH, from the replica at a latch of 0.73 with the tap of commit 7f94685, and compared its corner ratios with those of two taps measured earlier ("Tap delay shared with a VBN device"):

| Ratio to tt | ss_hot | ss_cold | ff_cold | Spread of N_1mV |
|---|---|---|---|---|
| t_1mV - t_LAUNCH (678 ps at tt) | 1.66 | 1.46 | 0.66 | |
| Logic-like tap (XMNS 12 um in two fingers) | 1.59 | 1.59 | 0.67 | 1.13 |
| Tap set by its VBN device (XMNS 2/0.5 um) | 1.38 | 1.49 | 0.78 | 1.42 |

The time to the captured decision slows more at ss_hot than at ss_cold, because it holds the capture latches and the detector as well as the latch. A tap set by its IREF device is slower at ss_cold than at ss_hot and gains little at ff_cold, so every share of it widens the spread. The tap therefore stays logic-like, with the VBN device wide enough not to set the fall.

Its switching devices were made smaller: XMNW and XMNR 1.0 um (from 1.3 um), XMPO 1.3 um (from 1.6 um). The pin inverter's PMOS grew from 0.3 to 0.45 um, which halved the lag of the tap pin behind the chain node (76 to 52 ps at tt). The track bench on commit 8e1c6ac (extracted core) gives:

| Corner | t_d (ps) | Lead (ps) | N_1mV from LAUNCH | N_1mV from t_sat | Tap at 50 mV | Tap at 1 mV | CLK to TEND (ns) |
|---|---|---|---|---|---|---|---|
| tt | 52.84 | -14.0 | 13.87 | 9.16 | 3 | 10 | 2.13 |
| ss_hot | 84.61 | -48.7 | 14.34 | 8.75 | 3 | 11 | 3.36 |
| ss_cold | 84.60 | -10.2 | 12.77 | 7.77 | 1 | 8 | 3.12 |
| ff_cold | 35.30 | -0.6 | 13.62 | 9.16 | 4 | 11 | 1.46 |

`signoff sim signoff/nectime.toml dline_td --corner tt` (extracted line, tree of commit d1fa387) gives t_d of 52.5 ps, VBN at 0.599 V with 5 uA, TEND 94 ps after tap 16, the line cleared 1.08 ns after the CLK fall and no capture error. Its DONE edges were moved 0.6 ns earlier, so that they fall inside the line again.

### Guard

The four guard taps and the load tap after tap 16 are now three gates, one for each stage of the capture path (the strobe NAND, the strobe driver and a latch's set stack), and the TEND driver. TEND comes 82, 136, 129 and 52 ps after the pin of tap 16 at tt, ss_hot, ss_cold and ff_cold, and 133, 223, 210 and 84 ps after its chain node. The capture path itself is longer: STROBE rises 113, 185, 187 and 74 ps after the detector's DONE, and DONEQ 247, 412, 436 and 156 ps after it. The guard gates are smaller than the capture gates and drive one gate each.

### What does not close

The output contract and the landing rule meet at ss_hot. TEND comes after the chain node of tap 16 by the guard, and that node comes about 16.9 tap delays after LAUNCH, so TEND - t_1mV = (16.9 - N_1mV) t_d + guard. At ss_hot t_1mV is 3.04 ns after CLK (the captured DONE, 412 ps after the detector's). With N_1mV at 14, t_d at 80 ps and the capture path as guard, TEND would come about 3.63 ns after CLK, and the latency bench's first cycle adds about 0.1 ns to that. We kept CLK to TEND within 3.5 ns (3.498 ns at ss_hot in the latency bench) and left the guard shorter than the capture path and N_1mV at 14.34 at ss_hot. Closing both would need a faster captured DONE at ss_hot, or a line that starts at its first tap without the dummy.

A zero input reads MAG 4 at ss_hot and MAG 6 or 7 at ss_cold in the latency bench, where the row wants MAG 0. The trip lies 0.28 and 0.20 mV from zero there (sweep bench, commit 08d4471), so a zero input decides 1.3 to 1.6 tau after a 1 mV error, two or three taps later, and well before tap 16. Only a trip within about 30 uV of zero, or a deadline before that decision, would read MAG 0, and the landing rule puts 1 mV three taps before tap 16.

The sweep bench on commit 8e1c6ac read 8, 7, 7 and 8 codes at tt, ss_hot, ss_cold and ff_cold, with the trip 0.22, 0.28, 0.20 and 0.19 mV below zero and no recovery error at any corner. At ss_cold 50 mV decides before tap 1 and reads MAG 15, and at ss_hot the negative side spans one code less than the positive. Eight codes at ss_cold would need the line to start about one tap earlier there against the others, which is the lead's spread again.

The power row is 231.03 uW with an all-zero input and 220.06 uW mixed (`signoff sim` of the power bench at tt on commit 8e1c6ac, extracted core), 7.3 uW above the reference with a zero input and 1.6 uW below it mixed. A scratch copy of the power deck with an ammeter on each block (commit 1462bea, IREF still 10 uA) gave the comparator 77.3 uW, the detector 13.2 uW, the line 100.2 uW and the capture latches 34.6 uW with an all-zero input. Zero inputs now decide inside the line at tt, so most capture latches set and clear in every such cycle. The replica's latch at 0.73 of the comparator, which its lead needs, also costs more than the quarter-scale one did.

### First cycle after the operating point

The ramp at tt read -60 mV as MAG 13 in its first cycle and -56 mV as MAG 14 in its second (`signoff sim` of the ramp bench at tt, tree of commit 8e1c6ac), so function_tt and function_corners miss there by that one cycle. A deck of three cycles at -56 mV showed the comparator's DIN reaching VDD/2 90 ps later in the first cycle than in the next two, and the replica's DIP 60 ps later, while the clock buffers and the latch timed alike in every cycle. Stage 1's tail node starts the first evaluation from its DC level and later ones from the lower level that 5 ns of reset leave, and the comparator's pair carries more tail capacitance for its tail current than the replica's. The first decision therefore lands about 20 ps later against the line than the others, one code at an error near a code edge. The replica's stage 1 was not changed for it.

## Encoder outputs lost in d_cosim

In the sweep of commit 08d4471 one error read a code far too low at tt (-13.6 mV, MAG 3 between MAG 11 and 12) and one at ss_hot (+6.2 mV, MAG 2), and on commit 8e1c6ac three errors at tt, one at ss_hot and one at ff_cold did the same. The ramp at ff_cold read +40 mV as SIGN_O 0 and MAG 0. A copy of the tt sweep deck that also saves the latches showed a clean thermometer of five ones from the strobe to the end of the cycle, while MAG3, which has to rise with DONE, stayed low. DONEQ is the seventeenth capture latch, so DONE and the first Q outputs reach the encoder within a few ps of each other in every decided cycle, and the d_cosim instance's output delay is 20 ps. The bit lost was always one that had to rise with DONE.

A copy of the sweep deck with the d_cosim output delay at 1 ps read every error in order at tt, but stopped at ss_cold with "timestep too small" at 272.6 ns. At 5 ps it ran at all four corners and still lost one bit at tt and one at ff_cold (`signoff sim` of the sweep bench with each delay in benches/encoder.inc, tree of commit 8e1c6ac). The bench keeps 20 ps, and code_monotonic stays open on these cycles until the encoder's bridges take DONE and the latches without losing an edge.

## Model fit with no knee in the record

With the switched tail the comparator follows the log law up to 300 mV. The model bench's comparator record at tt (`signoff sim signoff/nectime.toml model --corner tt`, tree of commit f96f5b0) decided at 1040 ps at 300 mV (mean of both signs), 1185 ps at 50 mV and 1518 ps at 1 mV: 81 ps per e-fold above 50 mV and 85 ps below it. No split of the record gave a knee between two measured inputs, and the fit stopped with an error. meas/model.tcl now fits the law over every input when no knee lies inside the record, and puts the knee at the largest input with t_sat the law's value there (tests/meas/model.test, model-1h). The model then agrees with the channel within one code at tt and ff_cold (model_agreement 1, same command on the tree of commit b56b4b0, V_knee 300 mV at both).

## Ramp's first cycle after the operating point

The ramp of the merged tree read -60 mV as MAG 13 in its first cycle and -56 mV as MAG 14 in its second, a code out of order at tt (`signoff sim signoff/nectime.toml ramp --corner tt`). In the first cycle after the operating point the comparator's stage 1 started about 90 ps late and the replica about 60 ps late, so that cycle landed later on the line than the same error does in continuous operation. The ramp now holds -60 mV for one more cycle before the staircase, so every step of it follows a cycle of operation. Equal errors in a row are not judged for order, and every cycle is still judged for VALID and sign. At tt the ramp then reads no error.

## Encoder outputs lost in d_cosim

In the sweep and the ramp a few cycles read a code far too low (MAG 0 for -40 mV at ff_cold, MAG 1 or 2 where 9 or 10 was due at tt), and one read +60 mV with SIGN_O low, while the capture latches held a clean thermometer. In the tt cycle that was saved with the latches, DONE and the first latches reached the encoder within the d_cosim instance's 20 ps output delay. By its source (src/xspice/icm/digital/d_cosim/cfunc.mod of ngspice), d_cosim posts each batch of output changes in the call that produced it, and a second batch in the same call sets OUTPUT_CHANGED false for every port it did not change itself, which cancels a change that the first batch had posted. With a 100 ps delay, the channel benches' largest time step, outputs are always posted directly, and the ramp at ff_cold lost seven changes in place of two. A delay shorter than a time step makes d_cosim cut the step at each batch instead. At 1 ps the ss_cold sweep stopped with 'timestep too small', and at 5 ps one change was still lost at tt and at ff_cold. At 2 ps the ramp reads no error at any of the four corners (`signoff sim signoff/nectime.toml ramp --corner ff_cold,ss_cold,tt,ss_hot`, tree of commit b56b4b0 with the new delay), so the delay is 2 ps.

## Earliest TEND in the flow

With the faster comparator and line, TEND comes 1.46 ns after CLK at ff_cold (the model bench's T_TEND, CI run of commit ce292db), where the flow's contract still took 2.3 ns as its earliest. flow/config.mk now takes 1.4 ns. The flow (`signoff sim signoff/nectime.toml flow`) then failed set-up by 0.02 ns on the recovery of `loaded` against the earliest TEND, with rst_n released up to 1.0 ns after the CLK rise. The datasheet's reset release is now within 0.8 ns of the CLK rise (flow/constraint.sdc), which a flip-flop on CLK meets easily, and the flow gives flow_setup 0.124 ns, flow_hold 0.304 ns and tend_to_output 1.088 ns.

## Zero bin at ss_cold and the latency bench's reltol

In the clean-clone CI run of commit ce292db the latency bench read a zero input at ss_cold as MAG 1 and SIGN_O 1, twice, while the sweep found the channel's trip within 0.0002 mV of zero at every corner. The zero cycles follow +1 mV there, so a memory of the previous decision was the first suspect. A scratch copy of the bench with the order reversed, so that each zero cycle follows -1 mV, read MAG 1 and SIGN_O 1 again, so it was not memory. The latency bench ran at reltol 1e-3, set there for speed when the zero bin was wide. A scratch copy at the project's reltol of 1e-4 read both zero cycles as the zero bin, and the bench now runs at 1e-4: `signoff sim signoff/nectime.toml latency --corner ss_hot,ss_cold` on commit 33e4750 with that change gives a ready time of 3.483 and 3.477 ns and CLK to TEND of 3.458 and 3.216 ns. With the zero bin now some 10 to 20 uV wide at ss_cold, a relative tolerance of 1e-3 on nodes near 0.6 V was too coarse for it.

## Capture latch under mismatch

The capture cell alone (benches/capture_clear.sp: DONE high 4 ns of every 10 ns, every tap high, TEND low, three cycles) with the kit's mismatch, 30 samples at tt and at ss_cold, both at 1.08 V and -40 C (`signoff run` of a scratch configuration with the capture_clear row, commit c535109), showed two faults of the old latch. In 5 of 30 samples at tt and 20 of 30 at ss_cold a latch stayed set through the clear. In 16 and 20 samples a full strobe left a latch unset.

- Clear. XMPC (PMOS 0.2 um) pulled XB up against the keeper's XMKN (NMOS 0.15/0.5 um), which stays on while the latch is set. That ratioed fight had some 80 mV to spare at ss_cold without mismatch, and the threshold mismatch of these small devices overturned it.
- Set. At ss_cold the strobe peaked at 0.78 to 0.85 V for about 150 ps. The strobe device sat on top of the set stack, so its source rose with DN and its drive fell further. XB came down to 0.34 to 0.54 V, where the loop inverter's PMOS is barely on at ss_cold, and the long keeper PMOS then pulled XB back up.

We tried five things, each judged by the same 60 samples.

- Keepers switched by DONE and STROBE with the old stack and strobe: no latch stuck, but 29 of 30 samples at ss_cold had an unset latch. The keeper's own node had to be discharged with XB, and the added gates on STROBE lowered its peak to 0.77 V.
- Switch devices next to XB, so the keeper's node is cut off during the set: 17 of 30 samples at each corner with an unset latch.
- A wider loop with a weak loop NMOS (0.15/0.3 um), to raise the loop's trip: 30 of 30 unset at both. The trip could not rise, because the loop PMOS is near its threshold at ss_cold, and the wider devices loaded the strobe.
- Tap device on top of the stack, so the strobe device's source stays at ground: 26 and 21 of 30 unset. XB now falls below 0.25 V without mismatch, with little to spare.
- First two strobe delay inverters at 0.3 um length in place of 0.2 um: the strobe reaches the rail at ss_cold (1.02 V), and no sample at either corner has an unset or a stuck latch.

The output stage was then widened (PMOS 0.8 um, NMOS 0.3 um), because Q took about 350 ps to rise through the 5 fF and the encoder input at ss_cold. With it, the capture_deadline bench at ss_cold reads no middle code, and DONEQ lands 108 ps after the last Q in the cut-strobe sweep (set_last_margin_ps, 48 ps with the narrower output stage). The old latch read 2 middle codes there (commit 6bc2571). The model bench at ss_cold (`signoff sim signoff/nectime.toml model --corner ss_cold`, before the output stage was widened) read code_error 1, with the capture delay at 446 ps against 440 ps of the old latch (model/parameters.txt), so the wider strobe did not move the capture point by more than a few ps. Power at tt (`signoff sim signoff/nectime.toml power --corner tt`, commit a9c8de6) is 219.0 uW mixed and 207.2 uW at zero input, against 220.6 and 213.6 uW, because the fights no longer draw current.

From DONE to Q at ss_cold the chain is now 424 ps (scratch copy of the capture_clear deck, mismatch sample 1): DONE to PULSEB 94 ps, to STROBE 107 ps, to XB 117 ps and to Q 105 ps, and DONEQ 455 ps. A stronger strobe driver (3 um) made the cell's operating point fail to converge in that bench, and was left out.

The loop's regeneration is slow at ss_cold whatever its size. With a small charge put on XB at the loop's metastable point (XB 0.55 V, DONE high, STROBE low), the time to Q at mid-rail grows by 270 ps for each e-fold less charge with the present sizes, and by 200 to 268 ps with keepers and loop inverter two to three times wider. At 1.08 V and -40 C the metastable point sits near both thresholds, so gm and capacitance both scale with width. benches/capture_tau.sp gives 262 ps for the race of a cut strobe with this latch, with a window of 10 ps. A latch that regenerates on an NMOS pair from a precharged pair of nodes, as in a sense amplifier, would have overdrive at its metastable point. That is a change of structure and was not built.
## Ready time over the zero band

The latency bench decodes in d_cosim with no gate delay, so its ready time is TEND. benches/latency_band.sp runs the channel through errors near zero and a few small ones, each after a +5 mV cycle, and saves the encoder's inputs. Its first cut ran -40 to +40 uV in 2.5 uV steps and then +-1 mV, +-100 uV, +-10 uV, +-1 uV and +-0.1 uV, 86 cycles. `tclsh meas/channel.tcl band` times each judged cycle from them:

- The last move of Q1 to Q16, the captured DONE and SIGN is its last crossing of VDD/2 between the CLK rise and the CLK fall. A rise after the fall counts too, because a latch sets only from its strobe and a clear falls.
- SIGN counts only in a cycle whose captured DONE is high at some point after the CLK rise, because the decode passes it as done & sign. Q counts in every cycle.
- Each last move gets its group's delay through the routed encoder, and TEND gets its delay to VALID. The latest of these, less the CLK rise, is the ready time. A cycle in which a counted input moves after TEND counts in after_tend.
- A lost CLK edge, a missing TEND, a lead cycle that is not +5 mV or an unreadable trace or table stops the measurement. A 1 mV cycle that does not read its sign with the captured DONE high, or any cycle without VALID, withholds the figures.

The flow's corner report now also gives the latest arrival at an output from the q ports, from done, from sign and from the flops on TEND, at the slow Liberty corner less TEND's latest source latency. meas/flow.tcl scales them by the ss_cold cell ratio. CI runs the benches in no fixed order, so `make decode-table` writes them, rounded up to the picosecond, into meas/decode_delay.txt for the bench, and the row decode_table fails when a fresh flow run gives a longer one. From `sh flow/run.sh` on commit 1983246:

| Input group | Delay to the outputs |
|---|---|
| Q1 to Q16 | 1088 ps |
| Captured DONE | 957 ps |
| SIGN | 337 ps |
| TEND through the VALID flop | 583 ps |

The bench's largest time step is its 10 ps print step, so every crossing lies between two computed points at most 10 ps apart. In a six-cycle copy at ss_cold, the 100 ps step of the other benches timed the late latches of a +2.5 uV cycle within 3 to 11 ps of it, but the last latch of the zero cycle moved 584 ps after TEND against 741 ps, because near the deadline the outcome itself follows the step.

The rows run at V_REF 0.5 and 0.6 V through their `at`. signoff puts its `.param vref` after the one in channel.inc, and the later one holds: a channel deck run that way with vref=0.5 read 0.5 V at REFSRC. Runs of `signoff sim signoff/nectime.toml latency_band --corner X --at vref=0.6` on commit 60ec881 (extracted comparator, detector and line, schematic capture latches):

| Corner | ready_ns | after_tend | Latest move after TEND | Binding cycle | CPU |
|---|---|---|---|---|---|
| ss_cold | 5.831 ns | 35 of 43 | 1635 ps | -12.5 uV, Q16, zero bin | 1128 s |
| ss_hot | 5.296 ns | 31 of 43 | 858 ps | +1 mV, Q11, MAG 5 | 1035 s |

Both rows fail at both corners. V_REF 0.5 V was not run.

- In every cycle from 12.5 to 40 uV of either sign (24 at each corner), a capture latch or the captured DONE crosses VDD/2 after TEND, the latest of them 1635 ps after it at ss_cold and 652 ps at ss_hot. A cycle that does not decide by TEND moves nothing. This is the slow set of "Open: Q latches settle slowly at ss_cold", at ss_hot as well.
- The worst cycle at ss_cold reads the zero bin. The strobe was cut, the captured DONE stayed low, and Q16 crossed VDD/2 1635 ps after TEND. The decode gives MAG 0 there whatever Q holds. Counting Q only where the captured DONE rises (a scratch copy of the measurement on the same traces) gives 4.840 ns and 28 cycles at ss_cold (-22.5 uV, Q15 644 ps after TEND) and leaves ss_hot at 5.296 ns with 22 cycles. Q stays counted in every cycle, because it was not checked that the routed gates hold MAG at 0 without a glitch while DONE is low and Q moves.
- The worst cycle at ss_hot is +1 mV. Q11 stood at 0.16 V when Q10 had set, crept up over about 1 ns and crossed VDD/2 858 ps after TEND. That points to tap 11 rising just as the strobe ended, which STROBE and the taps were not saved to confirm. A tap edge can fall there at any error, so the latch's slow set also binds the latency outside the zero band.

The runs above were made on the latch before "Capture latch under mismatch". The band was then cut to 58 cycles for CPU time (exact zero, 10 to 25 uV in 2.5 uV steps and 30 to 40 uV in 5 uV steps of either sign, and +-1 mV, +-100 uV, +-1 uV and +-0.1 uV, each after +5 mV), and run on the present latch with `signoff sim signoff/nectime.toml latency_band --corner ss_cold` and `--corner ss_hot`, which run V_REF 0.6 and 0.5 V each:

| Corner, V_REF | Latch as on commit 09c868a | With the narrower captured-DONE stack (commit e0ba797) |
|---|---|---|
| ss_cold, 0.6 V | no figure: cycle 38 (-35 uV) ended with VALID low | 5.005 ns, 25 cycles late, Q16 809 ps after TEND at -40 uV (zero bin) |
| ss_cold, 0.5 V | 5.324 ns, 25 cycles late, the captured DONE 1012 ps after TEND at -1 uV | 4.726 ns, 24 cycles late |
| ss_hot, 0.6 V | 4.709 ns, 20 cycles late | 4.708 ns, 20 cycles late |
| ss_hot, 0.5 V | 5.252 ns, 23 cycles late, the captured DONE 796 ps after TEND at -17.5 uV | 4.994 ns, 23 cycles late |

- Near zero the channel decides at much the same point in every cycle, some 230 to 300 ps before TEND at ss_cold, judged from its Q latches, which all cross VDD/2 100 to 190 ps after TEND there. That is where the captured DONE's race sits (critical lead 294 ps at ss_cold in benches/capture_tau.sp), so cycles of -1 and -17.5 uV left it between levels for 0.8 to 1 ns. The narrower set stack of the captured DONE moves its critical lead to 308 ps at ss_cold (the same bench), and no band cycle then lands on it. This is a margin of some 15 ps, not a cure.
- The ss_cold figure at V_REF 0.6 V is now a Q latch whose tap rose as the strobe ended. Its cycle reads the zero bin, so the decode holds MAG at 0 in logic, but the routed encoder has done deep inside its gates for some MAG bits (6_final.v of the flow run of commit 1983246), so Q stays counted.
- VALID low in cycle 38 of the first ss_cold run was not seen again and its trace was not kept, so its cause is not known.
- In 20 to 25 of the 29 judged cycles an input crosses VDD/2 after TEND. From DONE to Q the capture takes 424 ps at ss_cold, and TEND comes 129 ps after tap 16, so every decision in the last few hundred ps before TEND sets its latches after TEND.

## Model agreement at ff_cold after the capture latch change

In the clean-clone CI run of commit 7d31d8e model_agreement read 2 codes at ff_cold (1 at the other three corners). The model reads one code above the channel at every error from 1 to 28.6 mV there, and -28.593 mV read -9 in the channel against +10 at +28.593 mV, a decision at a tap's edge. The line bench's capture delay at ff_cold moved only from 155 ps (model/parameters.txt, CI run ce292db) to 157 ps, so the bench that fits the model did not see the shift that the channel shows. A copy of the detector's last two stages in place of the kit buf_4 that drives DONE in benches/model/line.sp was tried, on the guess that the channel's slower DONE edge moved the capture, and left the capture delay at 160 ps and the error at 2 (`signoff sim signoff/nectime.toml model` at the four corners, tree of commit 8304b5f). It was not kept.

Cause and fix (commit a044125). A copy of the model bench's channel deck at ff_cold from the clean-clone CI run of commit 36a0e68, with the taps, DONE and the latch outputs saved, and a copy of its comparator deck with the line added, gave three shifts between the block runs and the channel, all in the direction of the model's lead:

- The comparator run had no line. With the line, its replica on the pins and the capture latches on running taps added to a copy of benches/model/comp.sp, the comparator decided 4 and 6 ps later at +-50 mV and 22 to 28 ps later at +-1 and +-2 mV, as it does in the channel (1081 and 1083 ps at +-1 mV against 1059 and 1055 ps without the line).
- The line run timed its taps in its second cycle, while the replica's input node (62 kOhm a pin, 0.34 pF) still settled: tap 1 came 57, 12.5, 4.1 and 0.1 ps late in the first four cycles, so the mean tap times were some 4 ps late.
- Its capture point was the middle of a 13.7 ps span, 176 ps, where the channel's cycles bound it to 181.0 to 183.5 ps.

At 1 mV these add up to about 26 ps of the 36 ps tap. The comparator run now holds the line and the capture latches on its taps, the line run times its taps after three warm-up cycles, and its capture search takes four trials from a window of 0 to 1024 ps. With the old 512 ps window the search started below the capture delay at ss_hot, which is counted from DONE's source and holds the driver's delay, and left a span of 82 ps there. `signoff sim signoff/nectime.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 4` on commit a044125 gave code_error 1 at tt, ss_cold and ff_cold and 0 at ss_hot, with capture spans of 6 to 13 ps; 58 of the 64 readings agree (doc/model.md). The comparator run took 69 to 76 s, where the CI run of commit 36a0e68, on a slower day, took 30 to 40 s.

## Latch outputs after TEND in the flow's figures

flow/constraint.sdc took Q, the captured DONE and SIGN as settled by TEND, and flow_setup read 0.124 ns on that. In the band runs (clean-clone CI run of commit 36a0e68) the captured DONE of a decision just before TEND set up to 0.327 ns after TEND at ss_hot, at V_REF 0.5 and 0.6 V, and Q up to 0.41 ns after it in cycles whose captured DONE stayed clear. So the set-up figure rested on an arrival that comes later.

- With `set_input_delay -max 0.3` on Q, DONE and SIGN in a scratch copy (tree of commit f9245d5) the flow gave -0.177 ns.
- With 0.33 ns on Q and DONE in the constraint that the flow optimizes with (working tree of commit bdf722d), the resizer, unable to close the path, put buf_16 input buffers on Q pins, 20 fF on a latch output sized for 5 fF, and the decode from Q came out 1.114 ns with the ss_cold ratio against 1.088 ns. Set-up margins of -0.33, -1 and +0.3 ns gave 1.120, 1.192 and 1.121 ns, and leaving buf_8 and buf_16 out gave 1.126 ns with a SIGN decode of 0.83 ns. Each would have moved the band rows later by 26 ps or more.
- Kept (commit 0be0c62): the flow optimizes with the latch outputs at TEND, as before, and flow/final.tcl times Q and the captured DONE at LATCH_LATE, 0.33 ns after TEND (flow/config.mk), before it reports. The decode is unchanged (1.088 ns from Q), hold is unchanged, flow_setup reads -0.206 ns and tend_to_output 1.422 ns, and both stand in signoff/pending.

The cause is the capture path, 424 ps from DONE to Q at ss_cold against a guard of 129 ps after tap 16; closing it needs about 0.21 ns from the capture path, the decode or CLK to TEND.

## N_1mV after the capture latch change

`make corners` on commit d0cb85f gave N_1mV from LAUNCH of 14.22, 14.70, 12.78 and 14.03 at tt, ss_hot, ss_cold and ff_cold, where commit ce292db, before the capture latch was changed, gave 13.88, 14.37, 12.86 and 13.60. So the landing rule's 14 is now missed at tt and ff_cold as well as at ss_hot. N_1mV counts the tap delays to the captured DONE of the 1 mV decision, and DONE to the captured DONE grew by 14, 24, -3 and 13 ps (model bench: CI run ce292db against commit a044125), which is most of the shift. The captured DONE is slower because its set stack is narrower, so that it sets after every Q of a cut strobe (108 ps after the last Q at ss_cold). A faster captured DONE would lower N_1mV and eat that margin. Not changed; dline_n1mv in signoff/pending.
