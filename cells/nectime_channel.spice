.include nectime_comp.spice
.include nectime_done.spice
.include nectime_dline.spice
.include nectime_capture.spice

.subckt nectime_channel VDD VSS CLK VFB VREF IREF DONE SIGN Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 TEND
XCOMP VDD VSS CLK VFB VREF OUTP OUTN nectime_comp
XDETECT VDD VSS OUTP OUTN DECIDED SIGN nectime_done
XLINE VDD VSS CLK VFB VREF IREF TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TEND nectime_dline
XCAPTURE VDD VSS DECIDED TEND TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 DONE nectime_capture

* WIRE ESTIMATES
* Parasitics of the routes until the channel is drawn, not designed parts.
XWIRE_DECIDED DECIDED VSS cparasitic c=20f $ detector to the 16 latches and the strobe generator, about 150 um
XWIRE_DONE DONE VSS cparasitic c=5f $ captured DONE to the encoder
XWIRE_OUTP OUTP VSS cparasitic c=2f $ latch to detector
XWIRE_OUTN OUTN VSS cparasitic c=2f $ latch to detector
XWIRE_TAP1 TAP1 VSS cparasitic c=5f $ tap to its latch
XWIRE_TAP2 TAP2 VSS cparasitic c=5f $ tap to its latch
XWIRE_TAP3 TAP3 VSS cparasitic c=5f $ tap to its latch
XWIRE_TAP4 TAP4 VSS cparasitic c=5f $ tap to its latch
XWIRE_TAP5 TAP5 VSS cparasitic c=5f $ tap to its latch
XWIRE_TAP6 TAP6 VSS cparasitic c=5f $ tap to its latch
XWIRE_TAP7 TAP7 VSS cparasitic c=5f $ tap to its latch
XWIRE_TAP8 TAP8 VSS cparasitic c=5f $ tap to its latch
XWIRE_TAP9 TAP9 VSS cparasitic c=5f $ tap to its latch
XWIRE_TAP10 TAP10 VSS cparasitic c=5f $ tap to its latch
XWIRE_TAP11 TAP11 VSS cparasitic c=5f $ tap to its latch
XWIRE_TAP12 TAP12 VSS cparasitic c=5f $ tap to its latch
XWIRE_TAP13 TAP13 VSS cparasitic c=5f $ tap to its latch
XWIRE_TAP14 TAP14 VSS cparasitic c=5f $ tap to its latch
XWIRE_TAP15 TAP15 VSS cparasitic c=5f $ tap to its latch
XWIRE_TAP16 TAP16 VSS cparasitic c=5f $ tap to its latch
XWIRE_Q1 Q1 VSS cparasitic c=5f $ latch to encoder
XWIRE_Q2 Q2 VSS cparasitic c=5f $ latch to encoder
XWIRE_Q3 Q3 VSS cparasitic c=5f $ latch to encoder
XWIRE_Q4 Q4 VSS cparasitic c=5f $ latch to encoder
XWIRE_Q5 Q5 VSS cparasitic c=5f $ latch to encoder
XWIRE_Q6 Q6 VSS cparasitic c=5f $ latch to encoder
XWIRE_Q7 Q7 VSS cparasitic c=5f $ latch to encoder
XWIRE_Q8 Q8 VSS cparasitic c=5f $ latch to encoder
XWIRE_Q9 Q9 VSS cparasitic c=5f $ latch to encoder
XWIRE_Q10 Q10 VSS cparasitic c=5f $ latch to encoder
XWIRE_Q11 Q11 VSS cparasitic c=5f $ latch to encoder
XWIRE_Q12 Q12 VSS cparasitic c=5f $ latch to encoder
XWIRE_Q13 Q13 VSS cparasitic c=5f $ latch to encoder
XWIRE_Q14 Q14 VSS cparasitic c=5f $ latch to encoder
XWIRE_Q15 Q15 VSS cparasitic c=5f $ latch to encoder
XWIRE_Q16 Q16 VSS cparasitic c=5f $ latch to encoder
XWIRE_TEND TEND VSS cparasitic c=5f $ strobe to encoder
.ends nectime_channel
