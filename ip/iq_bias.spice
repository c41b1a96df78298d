.subckt iq_bias vdd vss ibias tail_i tail_q

* REFERENCE
* The one reference of the IQ pair. ibias is the gate line of every sink in both mixer_bias cells and of the
* two tails here, so the I and Q currents differ only by their own output devices. As in mixer_bias: a
* wide-swing cascode, the unit 5/0.5 at 50 uA.
XMr vbn_s ibias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMrc ibias vcn vbn_s vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.8 nf=1 ad=1.97 as=1.97 pd=14.18 ps=14.18
* The gate line carries the sinks of both mixer_bias cells and the tails, and with the ramped reference alone
* the quad sinks were still off when the supply reached 1.98 V at ff_hot, with the quad
* drains at vdd. 5 pF to vdd lifts the line with the supply to under its final level, so the sinks conduct
* during the ramp.
XCup ibias vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* CASCODE BIAS
* mixer_bias's replica, so this reference sits at the sinks' drain voltage
XMf vbp ibias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMp1 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMcb vcn vcn ncb vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.4 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XRcb ncb vss vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XCcn vcn vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* LO GAIN STAGE TAILS
* 0.6 mA each. L = 1 doubles the area of a 0.5 um mirror at the same current, so the I and Q tails match to
* about 0.3 percent at one sigma; the gain stages pass that to their swing.
XMt_i tail_i ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XMt_q tail_q ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
.ends iq_bias
