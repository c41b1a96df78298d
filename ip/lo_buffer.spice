.subckt lo_buffer vdd vss lo_in_p lo_in_n v_lob lo_out_p lo_out_n

* The LO input is left unterminated. The first stage needs voltage, and the open input
* gives it the full 0.89 V pp open-circuit swing instead of half of it behind 100 ohm.

* The first two stages of each phase are low-threshold devices. Self-biased at its trip
* point, a standard-threshold inverter at slow, -40 C and 1.62 V has its two thresholds
* summing to nearly vdd: it carries 1.5 uA and loses 5 dB at 1.85 GHz, and the chain
* stopped with 6 dB less LO. The low-threshold pair carries 42 uA there and gains 17.7 dB.

* INPUT STAGE, P PHASE
xcin_p lo_in_p bias_p sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.46 pF, loses under 1% of the LO to the stage input
xrf_p stage1_p bias_p vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm self-bias, loop pole well below the LO
xn1_p stage1_p bias_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.11 mA at its trip point at tt and 1.62 V, 42 uA at slow and -40 C
xp1_p stage1_p bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 0.35 um is the shortest low-threshold pfet in the kit; 3x the nfet, trip point near vdd/2

* INPUT STAGE, N PHASE
xcin_n lo_in_n bias_n sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; as p phase
xrf_n stage1_n bias_n vss sky130_fd_pr__res_high_po_0p35 l=19 ; as p phase
xn1_n stage1_n bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as p phase
xp1_n stage1_n bias_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as p phase

* CHAIN, P PHASE
xn2_p stage2_p stage1_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; equal to the input stage, low threshold as it, so its load stays light
xp2_p stage2_p stage1_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 3x, the same trip point along the chain
xn3_p stage3_p stage2_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; taper of about 2.6
xp3_p stage3_p stage2_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; about 3x the nfet
xn4_p drive_p stage3_p vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; gate edges under 50 ps at ss_cold
xp4_p drive_p stage3_p vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 ; 3x the nfet

* CHAIN, N PHASE
xn2_n stage2_n stage1_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as p phase
xp2_n stage2_n stage1_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as p phase
xn3_n stage3_n stage2_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; as p phase
xp3_n stage3_n stage2_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; as p phase
xn4_n drive_n stage3_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; as p phase
xp4_n drive_n stage3_n vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 ; as p phase

* PHASE LOCK
* Weak cross-coupled inverters, about a fifth of the stage that drives each node
xnx2_p stage2_n stage2_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum width
xpx2_p stage2_n stage2_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; 3x the nfet
xnx2_n stage2_p stage2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum width
xpx2_n stage2_p stage2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; 3x the nfet
xnx3_p stage3_n stage3_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a fifth of stage 3
xpx3_p stage3_n stage3_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3x the nfet
xnx3_n stage3_p stage3_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a fifth of stage 3
xpx3_n stage3_p stage3_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3x the nfet

* GATE DIVIDER
* Cc against Cs and the quad gates passes 0.38 of vdd, 0.69 V pp at 1.8 V at tt. The 96/0.5
* switches put about 0.43 pF on each LO net, so the gates set most of the ratio and Cs only
* trims it.
xcc_p drive_p lo_out_p sky130_fd_pr__cap_mim_m3_1 w=11.9 l=11.9 ; Cc 0.3 pF
xcs_p lo_out_p vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 ; Cs 0.1 pF
xrb_p lo_out_p v_lob vss sky130_fd_pr__res_high_po_0p35 l=9 ; 10 kohm, 8 ns with the divider, about 10 mV droop per half period
xcc_n drive_n lo_out_n sky130_fd_pr__cap_mim_m3_1 w=11.9 l=11.9 ; as p phase
xcs_n lo_out_n vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 ; as p phase
xrb_n lo_out_n v_lob vss sky130_fd_pr__res_high_po_0p35 l=9 ; as p phase

.ends lo_buffer
