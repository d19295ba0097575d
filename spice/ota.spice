* OTA
.subckt ota inp inn outp outn vcm vbp vcp vfold vbn cmfb cmgate ph1 ph1b ph2 ph2b vdd vss

* Steer the tail current
XM1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=300 ad=87 as=87 pd=600.58 ps=600.58   $ 3.2 mS at 300 uA, L 0.5 keeps gds and 0.57 pF of gate on the summing node
XM2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=300 ad=87 as=87 pd=600.58 ps=600.58   $ 3.2 mS at 300 uA, L 0.5 keeps gds and 0.57 pF of gate on the summing node
XM3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=597 ad=173.13 as=173.13 pd=1194.58 ps=1194.58   $ 600 uA, 33 x the bias diode for a 2.5 ns loop with 1 pF units

* Source the cascode branches
XM4 topp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=106 ad=30.74 as=30.74 pd=212.58 ps=212.58   $ 105 uA, about 0.19 V saturation (ff_hot) for the upper swing
XM5 topn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=106 ad=30.74 as=30.74 pd=212.58 ps=212.58   $ 105 uA, about 0.19 V saturation (ff_hot) for the upper swing
XM6 outp vcp topp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=75 ad=21.75 as=21.75 pd=150.58 ps=150.58   $ L 0.5, gm/gds near 95 at ff_hot, keeps the outputs above 1.15 V
XM7 outn vcp topn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=75 ad=21.75 as=21.75 pd=150.58 ps=150.58   $ L 0.5, gm/gds near 95 at ff_hot, keeps the outputs above 1.15 V

* Cascode the folding nodes
XM8 outp gbp foldp vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ boosted, so short; lvt keeps its gate below the booster's 1.2 V reach at ss
XM9 outn gbn foldn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ boosted, so short; lvt keeps its gate below the booster's 1.2 V reach at ss

* Sink the folded current
* The CMFB halves take their gate from a port of its own, cmgate, which the MDAC ties to cmfb, so that a
* testbench can break the common-mode loop there.
XM10 foldp vbn vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=29.5 ad=8.555 as=8.555 pd=59.58 ps=59.58   $ half of the 420 uA sink at code 4, 10 x the bias diode, gm/Id near 5 for noise
XM11 foldn vbn vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=29.5 ad=8.555 as=8.555 pd=59.58 ps=59.58   $ half of the 420 uA sink at code 4, 10 x the bias diode, gm/Id near 5 for noise
XM12 foldp cmgate vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=29.5 ad=8.555 as=8.555 pd=59.58 ps=59.58   $ CMFB half, same L as the bias diode so the output CM tracks over corners
XM13 foldn cmgate vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=29.5 ad=8.555 as=8.555 pd=59.58 ps=59.58   $ CMFB half, same L as the bias diode so the output CM tracks over corners

* Boost the P-side cascode gate
* The booster holds foldp at vfold, which lifts the output resistance about 30 times over the whole
* swing. Its regular-threshold input pair puts its tail high enough to drive the cascode gate.
XA1 atp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=36 ad=10.44 as=10.44 pd=72.58 ps=72.58   $ 40 uA at code 4, sets the booster's noise
XA2 gbp foldp atp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=24 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ weak inversion for gm, 70 fF on the folding node
XA3 adp vfold atp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=24 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ matches XA2
XA4 adp adp vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ long and narrow, low gm against the input pair's for noise
XA5 gbp adp vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ long and narrow, low gm against the input pair's for noise
XK1 vss gbp vss vss sky130_fd_pr__nfet_01v8 L=4 W=6.5 ad=1.885 as=1.885 pd=13.58 ps=13.58   $ 0.2 pF, booster loop near 100 MHz with 68 degrees

* Boost the N-side cascode gate
XA6 atn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=36 ad=10.44 as=10.44 pd=72.58 ps=72.58   $ 40 uA at code 4, sets the booster's noise
XA7 gbn foldn atn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=24 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ weak inversion for gm, 70 fF on the folding node
XA8 adn vfold atn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=24 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ matches XA7
XA9 adn adn vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ long and narrow, low gm against the input pair's for noise
XA10 gbn adn vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ long and narrow, low gm against the input pair's for noise
XK2 vss gbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=6.5 ad=1.885 as=1.885 pd=13.58 ps=13.58   $ 0.2 pF, booster loop near 100 MHz with 68 degrees

* Sense the output common mode
XC1 outp cmfb sky130_fd_pr__cap_mim_m3_1 W=3 L=3   $ 20 fF, a quarter of the share cap
XC2 outn cmfb sky130_fd_pr__cap_mim_m3_1 W=3 L=3   $ 20 fF, a quarter of the share cap
XC3 sharep shareb_p sky130_fd_pr__cap_mim_m3_1 W=6.1 L=6.1   $ 80 fF, cuts the CM error to a fifth each cycle
XC4 sharen shareb_n sky130_fd_pr__cap_mim_m3_1 W=6.1 L=6.1   $ 80 fF, cuts the CM error to a fifth each cycle

* Refresh the switched caps to vcm and vbn in ph1
XM14 sharep ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.26 V overdrive at vcm, ss_cold, recharges 80 fF
XM15 sharen ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.26 V overdrive at vcm, ss_cold, recharges 80 fF
XM16 shareb_p ph1 vbn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ keeps the 80 fF share cap pole near 1 GHz
XM17 shareb_n ph1 vbn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ keeps the 80 fF share cap pole near 1 GHz

* Share with the sense caps in ph2
XM18 sharep ph2 outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ NMOS half of the gate over 0.65 to 1.15 V
XM19 sharep ph2b outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ PMOS half of the gate over 0.65 to 1.15 V
XM20 sharen ph2 outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ NMOS half of the gate over 0.65 to 1.15 V
XM21 sharen ph2b outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ PMOS half of the gate over 0.65 to 1.15 V
XM22 shareb_p ph2 cmfb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ keeps the 80 fF share cap pole near 1 GHz
XM23 shareb_n ph2 cmfb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ keeps the 80 fF share cap pole near 1 GHz
.ends ota
