* OTA
.subckt ota inp inn outp outn vcm vbp vcp vcn vbn ph1 ph1b ph2 ph2b vdd vss

* Steer the tail current
XM1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt L=0.6 W=260 ad=75.4 as=75.4 pd=520.58 ps=520.58   $ 2.35 mS at 200 uA, L 0.6 halves gds against the 0.35 um minimum
XM2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt L=0.6 W=260 ad=75.4 as=75.4 pd=520.58 ps=520.58   $ 2.35 mS at 200 uA, L 0.6 halves gds against the 0.35 um minimum
XM3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=398 ad=115.42 as=115.42 pd=796.58 ps=796.58   $ 400 uA, 22 x the bias diode for its lower drain voltage

* Source the cascode branches
XM4 topp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=70.6 ad=20.474 as=20.474 pd=141.78 ps=141.78   $ 70 uA, 0.16 V saturation for the upper swing
XM5 topn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=70.6 ad=20.474 as=20.474 pd=141.78 ps=141.78   $ 70 uA, 0.16 V saturation for the upper swing
XM6 outp vcp topp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=56 ad=16.24 as=16.24 pd=112.58 ps=112.58   $ gm/gds 110 with 0.33 V left at 1.15 V out, ss_cold
XM7 outn vcp topn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=56 ad=16.24 as=16.24 pd=112.58 ps=112.58   $ gm/gds 110 with 0.33 V left at 1.15 V out, ss_cold

* Cascode the folding nodes
XM8 outp vcn foldp vss sky130_fd_pr__nfet_01v8 L=1.5 W=80 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ gm/gds 170 for 70 dB, folding pole near 300 MHz
XM9 outn vcn foldn vss sky130_fd_pr__nfet_01v8 L=1.5 W=80 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ gm/gds 170 for 70 dB, folding pole near 300 MHz

* Sink the folded current
XM10 foldp vbn vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=56 ad=16.24 as=16.24 pd=112.58 ps=112.58   $ 135 uA, 7.3 x the bias diode, long for low gds
XM11 foldn vbn vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=56 ad=16.24 as=16.24 pd=112.58 ps=112.58   $ 135 uA, 7.3 x the bias diode, long for low gds
XM12 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=56 ad=16.24 as=16.24 pd=112.58 ps=112.58   $ CMFB half of the sink, matches XM10
XM13 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=56 ad=16.24 as=16.24 pd=112.58 ps=112.58   $ CMFB half of the sink, matches XM11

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

* Estimate output wiring
cw_outp outp vss 20f   $ route to Cf and the next stage
cw_outn outn vss 20f   $ route to Cf and the next stage
.ends ota
