nectime input-referred noise of the first stage, an estimate from .noise
.include ../cells/nectime_comp.spice
.include ../cells/nectime_done.spice
.include ../cells/nectime_dline.spice

* SUPPLY, BIAS AND CLOCK
* IREF comes from a PMOS mirror as in the channel benches.
* The clock starts high, so the operating point of .noise has the stage-1
* tail on and the precharge off. The transient resets from 1 ns and evaluates
* from 6 ns.
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
IBIAS BIASP 0 5u
XMBIAS BIASP BIASP VDDB VDDB sg13_lv_pmos w=4u l=2u ng=1
XMIREF IREF BIASP VDD VDD sg13_lv_pmos w=4u l=2u ng=1
VCLK CLK 0 PULSE({vdd} 0 1n 50p 50p 4.95n 10n)

* INPUTS
* The source resistors are kept as an impedance but made noiseless, so the
* figure is the comparator's own noise.
VREFSRC REFSRC 0 0.6
VIN FBSRC REFSRC DC 0 AC 1
RREF REFSRC VREF 1k noisy=0
CREF VREF 0 0.5p
RFB FBSRC VFB 1k noisy=0
CFB VFB 0 0.5p

* BLOCKS
XCOMP VDD 0 CLK VFB VREF OUTP OUTN nectime_comp
XDETECT VDD 0 OUTP OUTN DONE SIGN nectime_done
XLINE VDD 0 CLK VFB VREF IREF TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TEND nectime_dline
CLOAD DONE 0 70f

* MID-INTEGRATION HOLD
* Open during the transient. For .noise the stage-1 outputs are held at their
* mid-integration voltage through inductors, which are open at the noise
* frequencies, so the nodes keep their own impedance.
VMID MID 0 DC 0.9
RHOLDP XCOMP.DIP HOLDP 1e12 noisy=0
LHOLDP HOLDP MID 1
RHOLDN XCOMP.DIN HOLDN 1e12 noisy=0
LHOLDN HOLDN MID 1

.control
set num_threads=1

* integration time and the voltage halfway through it
* Integration runs from the start of the stage-1 output fall (5 % down) to its
* crossing of VDD/2, where the stage-2 reset devices let go.
tran 5p 12n
let start_level = 0.95 * @vdd[dc]
let half = @vdd[dc] / 2
meas tran integration_start when v(xcomp.dip)=$&start_level fall=1 from=6n
meas tran integration_end when v(xcomp.dip)=$&half fall=1 from=6n
let t_int = integration_end - integration_start
let middle_time = integration_start + t_int / 2
meas tran middle_voltage find v(xcomp.dip) at=$&middle_time
print t_int
alter vmid dc = $&middle_voltage
alter rholdp 1m
alter rholdn 1m

* noise integrated up to 1/(2 T_int)
let top = 1 / (2 * t_int)
noise v(xcomp.dip, xcomp.din) vin dec 20 1e6 $&top
setplot noise2
let vn_mv = 1e3 * inoise_total
print vn_mv
.endc
