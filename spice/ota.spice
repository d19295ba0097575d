* OTA
.subckt ota inp inn outp outn vcm vbp vcp vcn vbn ph1 ph1b ph2 ph2b vdd vss

* Steer the tail current
XM1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=300 ad=87 as=87 pd=600.6 ps=600.6   $ 3.2 mS at 300 uA, L 0.5 keeps gds and 0.57 pF of gate on the summing node
XM2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=300 ad=87 as=87 pd=600.6 ps=600.6   $ 3.2 mS at 300 uA, L 0.5 keeps gds and 0.57 pF of gate on the summing node
XM3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=597 ad=173.1 as=173.1 pd=1195 ps=1195   $ 600 uA, 33 x the bias diode for a 2.5 ns loop with 1 pF units

* Source the cascode branches
XM4 topp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=106 ad=30.74 as=30.74 pd=212.6 ps=212.6   $ 105 uA, about 0.19 V saturation (ff_hot) for the upper swing
XM5 topn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=106 ad=30.74 as=30.74 pd=212.6 ps=212.6   $ 105 uA, about 0.19 V saturation (ff_hot) for the upper swing
XM6 outp vcp topp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=75 ad=21.75 as=21.75 pd=150.6 ps=150.6   $ L 0.5, gm/gds near 95 at ff_hot, keeps the outputs above 1.15 V
XM7 outn vcp topn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=75 ad=21.75 as=21.75 pd=150.6 ps=150.6   $ L 0.5, gm/gds near 95 at ff_hot, keeps the outputs above 1.15 V

* Cascode the folding nodes
XM8 outp vcn foldp vss sky130_fd_pr__nfet_01v8 L=2 W=80 ad=23.2 as=23.2 pd=160.6 ps=160.6   $ gm/gds 137 for the gain, 0.49 V drain-source at ff_hot
XM9 outn vcn foldn vss sky130_fd_pr__nfet_01v8 L=2 W=80 ad=23.2 as=23.2 pd=160.6 ps=160.6   $ gm/gds 137 for the gain, 0.49 V drain-source at ff_hot

* Sink the folded current
XM10 foldp vbn vss vss sky130_fd_pr__nfet_01v8 L=3 W=55.5 ad=16.09 as=16.09 pd=111.6 ps=111.6   $ 202 uA, 10.1 x the bias diode, gm/Id 5.4 (ff_hot) so the sinks add less noise than the pair
XM11 foldn vbn vss vss sky130_fd_pr__nfet_01v8 L=3 W=55.5 ad=16.09 as=16.09 pd=111.6 ps=111.6   $ 202 uA, 10.1 x the bias diode, gm/Id 5.4 (ff_hot) so the sinks add less noise than the pair
XM12 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=27.75 ad=8.047 as=8.047 pd=56.08 ps=56.08   $ CMFB half, same W/L as XM10 with a quarter of its gate for a faster common-mode loop
XM13 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=27.75 ad=8.047 as=8.047 pd=56.08 ps=56.08   $ CMFB half, same W/L as XM10 with a quarter of its gate for a faster common-mode loop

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
