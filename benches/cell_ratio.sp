nectime encoder cells: delay of a kit standard-cell chain for the slow-corner ratio
.param vdd=1.2

* SUPPLY AND DRIVER
VDD VDD 0 {vdd}
VINSRC INSRC 0 PULSE(0 {vdd} 0.5n 50p 50p 3.5n 8n)
XDRIVE IN INSRC VDD 0 sg13g2_buf_2

* CHAIN
* The routed encoder's slowest path at the slow Liberty corner (input buffer, nor2b,
* a221oi, nand4, a21oi, output buffer) with the two other cells it uses most (o21ai,
* xor2) put in before the output buffer. Each path input switches with the side inputs
* at their non-controlling level, and every net drives the next cell and two copies of
* it (fanout 3).
XS1 N1 IN VDD 0 sg13g2_buf_1
XS1L1 S1L1 IN VDD 0 sg13g2_buf_1
XS1L2 S1L2 IN VDD 0 sg13g2_buf_1

XS2 N2 0 N1 VDD 0 sg13g2_nor2b_1
XS2L1 S2L1 0 N1 VDD 0 sg13g2_nor2b_1
XS2L2 S2L2 0 N1 VDD 0 sg13g2_nor2b_1

XS3 N3 0 0 VDD N2 0 VDD 0 sg13g2_a221oi_1
XS3L1 S3L1 0 0 VDD N2 0 VDD 0 sg13g2_a221oi_1
XS3L2 S3L2 0 0 VDD N2 0 VDD 0 sg13g2_a221oi_1

XS4 N4 N3 VDD VDD VDD VDD 0 sg13g2_nand4_1
XS4L1 S4L1 N3 VDD VDD VDD VDD 0 sg13g2_nand4_1
XS4L2 S4L2 N3 VDD VDD VDD VDD 0 sg13g2_nand4_1

XS5 N5 0 0 N4 VDD 0 sg13g2_a21oi_1
XS5L1 S5L1 0 0 N4 VDD 0 sg13g2_a21oi_1
XS5L2 S5L2 0 0 N4 VDD 0 sg13g2_a21oi_1

XS6 N6 N5 0 VDD VDD 0 sg13g2_o21ai_1
XS6L1 S6L1 N5 0 VDD VDD 0 sg13g2_o21ai_1
XS6L2 S6L2 N5 0 VDD VDD 0 sg13g2_o21ai_1

XS7 N7 N6 0 VDD 0 sg13g2_xor2_1
XS7L1 S7L1 N6 0 VDD 0 sg13g2_xor2_1
XS7L2 S7L2 N6 0 VDD 0 sg13g2_xor2_1

* output buffer into a consumer's inputs, about the flow's 10 fF output load
XS8 OUT N7 VDD 0 sg13g2_buf_2
XC1 C1 OUT VDD 0 sg13g2_inv_1
XC2 C2 OUT VDD 0 sg13g2_inv_1
XC3 C3 OUT VDD 0 sg13g2_inv_1
XC4 C4 OUT VDD 0 sg13g2_inv_1

* WIRE ESTIMATES
* A short route of the small placed block on every chain net.
XCW0 IN 0 cparasitic c=3f
XCW1 N1 0 cparasitic c=3f
XCW2 N2 0 cparasitic c=3f
XCW3 N3 0 cparasitic c=3f
XCW4 N4 0 cparasitic c=3f
XCW5 N5 0 cparasitic c=3f
XCW6 N6 0 cparasitic c=3f
XCW7 N7 0 cparasitic c=3f
XCW8 OUT 0 cparasitic c=3f

.control
set num_threads=1
save in out
tran 5p 8n
let vh = 0.5 * @vdd[dc]

* DELAYS
* Four inverting stages, so the output follows the input's edge.
meas tran rise_delay trig v(in) val=$&vh rise=1 targ v(out) val=$&vh rise=1
meas tran fall_delay trig v(in) val=$&vh fall=1 targ v(out) val=$&vh fall=1
let rise_ps = 1e12 * rise_delay
let fall_ps = 1e12 * fall_delay
echo "delay_rise_ps = $&rise_ps"
echo "delay_fall_ps = $&fall_ps"
.endc
.end
