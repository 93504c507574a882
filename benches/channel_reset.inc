* Reset state of the channel (CLK low), so that the operating point converges without ngspice's
* transient fallback, which leaves latches wherever they settle.
.nodeset v(xch.xcomp.dip)={vdd} v(xch.xcomp.din)={vdd} v(xch.outp)=0 v(xch.outn)=0 v(done)=0
+ v(xch.xcomp.clkb)={vdd} v(xch.xcomp.clkd)=0
+ v(xch.xline.xreplica_dip)={vdd} v(xch.xline.xreplica_din)={vdd} v(xch.xline.xreplica_outp)=0
+ v(xch.xline.xreplica_outn)=0 v(xch.xline.repsplit)=0 v(xch.xline.launch)=0 v(xch.xline.rstb)=0
+ v(xch.xline.xt0_mid)={vdd} v(xch.xline.xt1_mid)={vdd} v(xch.xline.xt2_mid)={vdd} v(xch.xline.xt3_mid)={vdd}
+ v(xch.xline.xt4_mid)={vdd} v(xch.xline.xt5_mid)={vdd} v(xch.xline.xt6_mid)={vdd} v(xch.xline.xt7_mid)={vdd}
+ v(xch.xline.xt8_mid)={vdd} v(xch.xline.xt9_mid)={vdd} v(xch.xline.xt10_mid)={vdd} v(xch.xline.xt11_mid)={vdd}
+ v(xch.xline.xt12_mid)={vdd} v(xch.xline.xt13_mid)={vdd} v(xch.xline.xt14_mid)={vdd} v(xch.xline.xt15_mid)={vdd}
+ v(xch.xline.xt16_mid)={vdd} v(xch.xline.g1)={vdd} v(xch.xline.g2)=0 v(xch.xline.g3)={vdd}
+ v(xch.xcapture.xb1.xb)={vdd} v(q1)=0 v(xch.xcapture.xb2.xb)={vdd} v(q2)=0 v(xch.xcapture.xb3.xb)={vdd} v(q3)=0 v(xch.xcapture.xb4.xb)={vdd} v(q4)=0
+ v(xch.xcapture.xb5.xb)={vdd} v(q5)=0 v(xch.xcapture.xb6.xb)={vdd} v(q6)=0 v(xch.xcapture.xb7.xb)={vdd} v(q7)=0 v(xch.xcapture.xb8.xb)={vdd} v(q8)=0
+ v(xch.xcapture.xb9.xb)={vdd} v(q9)=0 v(xch.xcapture.xb10.xb)={vdd} v(q10)=0 v(xch.xcapture.xb11.xb)={vdd} v(q11)=0 v(xch.xcapture.xb12.xb)={vdd} v(q12)=0
+ v(xch.xcapture.xb13.xb)={vdd} v(q13)=0 v(xch.xcapture.xb14.xb)={vdd} v(q14)=0 v(xch.xcapture.xb15.xb)={vdd} v(q15)=0 v(xch.xcapture.xb16.xb)={vdd} v(q16)=0
+ v(tend)=0 v(xch.xcapture.strobe)=0 v(xch.xcapture.xbd.xb)={vdd}
