.subckt mixer_bias vdd vss ibias vbn gm_p gm_n quad_p quad_n if_p if_n v_rfcm v_lob

* REFERENCE
* wide-swing cascode: the mirror gate line is the reference pin above the cascode. The sinks take their
* gates from vbn, which the single mixer ties to ibias. Where another cell holds the reference, ibias is
* tied to vss and this reference carries no current.
* mirror unit is 5/0.5 at 50 uA, gm/ID near 9 in the tt gm/ID table; L=0.5 keeps the gate line near 3.5 pF, so 100 uA lifts it within about 30 ns
XMr vbn_s ibias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMrc ibias vcn vbn_s vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.8 nf=1 ad=1.97 as=1.97 pd=14.18 ps=14.18

* PMOS FEED
* plain mirror device, so the feed starts before vcn exists
XMf vbp vbn vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 40/0.5 keeps |Vov| small so the outputs stay saturated at 1.62 V
XMpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMp1 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMp2 v_rfcm vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMp3 v_lob vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* CASCODE BIAS
* replica of the output cascodes at their 14.7 uA/um, lifted 0.3 V by 6 kohm: the mirror Vds
XMcb vcn vcn ncb vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.4 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XRcb ncb vss vss sky130_fd_pr__res_high_po w=1.41 l=24.85
* to vdd, so vcn rises with the supply and the sinks carry current before vdd reaches its top
XCcn vcn vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* RF COMMON MODE
* replica of the RF pair at its 12.3 uA/um and L=0.18; 2.5 kohm puts its source at 0.5 V
* 200 uA, because this node also charges the 12 pF of RF input coupling at start-up
XMp2a v_rfcm vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMp2b v_rfcm vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMp2c v_rfcm vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMrf v_rfcm v_rfcm nrf nrf sky130_fd_pr__nfet_01v8 l=0.18 w=16.3 nf=2 ad=2.36 as=4.73 pd=16.88 ps=33.76
XRrf nrf vss vss sky130_fd_pr__res_high_po w=5.73 l=42.9
XCrf v_rfcm vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* LO GATE BIAS
* replica of a fully-on quad switch at 12.5 uA/um over 3.5 kohm (0.35 V): the quad sources then sit near 0.65 V,
* which keeps the quad sinks saturated at the LO crossings
* 100 uA, so v_lob is up before the LO buffer swings the quad gates at start-up
XMp3a v_lob vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMlo v_lob v_lob nlo vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XRlo nlo vss vss sky130_fd_pr__res_high_po w=5.73 l=60
* to vdd as XCcn, so the quad gates are biased before the drains can reach vdd
XClo v_lob vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* RF SINKS
* 2.5 mA: 50 mirror units; the cascode at 14.7 uA/um keeps about 0.15 pF on the sink
XMs1 ns1 vbn vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=250 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1
XMc1 gm_p vcn ns1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=170 nf=34 ad=24.6 as=26.1 pd=179.9 ps=190.4
XMs2 ns2 vbn vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=250 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1
XMc2 gm_n vcn ns2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=170 nf=34 ad=24.6 as=26.1 pd=179.9 ps=190.4

* QUAD SINKS
* 0.6 mA: 12 units; short cascode keeps the quad source node light
XMs3 ns3 vbn vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XMc3 quad_p vcn ns3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=40.8 nf=8 ad=5.92 as=7.39 pd=43.12 ps=53.9
XMs4 ns4 vbn vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XMc4 quad_n vcn ns4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=40.8 nf=8 ad=5.92 as=7.39 pd=43.12 ps=53.9

* FOLLOWER SINKS
* 1 mA: 20 units
XMs5 ns5 vbn vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
XMc5 if_p vcn ns5 vss sky130_fd_pr__nfet_01v8 l=0.15 w=68 nf=12 ad=9.86 as=11.5 pd=71.5 ps=83.4
XMs6 ns6 vbn vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
XMc6 if_n vcn ns6 vss sky130_fd_pr__nfet_01v8 l=0.15 w=68 nf=12 ad=9.86 as=11.5 pd=71.5 ps=83.4
.ends mixer_bias
