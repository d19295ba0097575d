* OTA
.subckt ota inp inn outp outn vcm vbp vcp vcn vbn ph1 ph1b ph2 ph2b vdd vss

* input pair and tail
XM1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt L=0.35 W=200 ad=58 as=58 pd=400.58 ps=400.58   $ gm 2.4 mS at 140 uA, weak inversion
XM2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt L=0.35 W=200 ad=58 as=58 pd=400.58 ps=400.58   $ gm 2.4 mS at 140 uA, weak inversion
XM3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=324 ad=93.96 as=93.96 pd=648.58 ps=648.58   $ 280 uA, 14 x bias diode

* PMOS current sources and cascodes
XM4 topp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=81 ad=23.49 as=23.49 pd=162.58 ps=162.58   $ 120 uA, 6 x bias diode
XM5 topn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=81 ad=23.49 as=23.49 pd=162.58 ps=162.58   $ 120 uA, 6 x bias diode
XM6 outp vcp topp vdd sky130_fd_pr__pfet_01v8 L=0.35 W=48 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ low overdrive for the upper swing
XM7 outn vcp topn vdd sky130_fd_pr__pfet_01v8 L=0.35 W=48 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ low overdrive for the upper swing

* NMOS cascodes
XM8 outp vcn foldp vss sky130_fd_pr__nfet_01v8 L=0.5 W=22 ad=6.38 as=6.38 pd=44.58 ps=44.58   $ short L keeps the folding pole high
XM9 outn vcn foldn vss sky130_fd_pr__nfet_01v8 L=0.5 W=22 ad=6.38 as=6.38 pd=44.58 ps=44.58   $ short L keeps the folding pole high

* NMOS sinks, fixed half and CMFB half
XM10 foldp vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=26 ad=7.54 as=7.54 pd=52.58 ps=52.58   $ 130 uA, 6.5 x bias diode
XM11 foldn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=26 ad=7.54 as=7.54 pd=52.58 ps=52.58   $ 130 uA, 6.5 x bias diode
XM12 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=26 ad=7.54 as=7.54 pd=52.58 ps=52.58   $ CMFB half, matches M10
XM13 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=26 ad=7.54 as=7.54 pd=52.58 ps=52.58   $ CMFB half, matches M11

* CMFB sense capacitors
XC1 outp cmfb sky130_fd_pr__cap_mim_m3_1 W=7 L=7   $ sense, about 100 fF
XC2 outn cmfb sky130_fd_pr__cap_mim_m3_1 W=7 L=7   $ sense, about 100 fF

* CMFB switched capacitors
XC3 sharep shbp sky130_fd_pr__cap_mim_m3_1 W=5 L=5   $ refresh, half of the sense cap
XC4 sharen shbn sky130_fd_pr__cap_mim_m3_1 W=5 L=5   $ refresh, half of the sense cap

* refresh to vcm and vbn during ph1
XM14 sharep ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ only recharges 50 fF
XM15 sharen ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ only recharges 50 fF
XM16 shbp ph1 vbn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ only recharges 50 fF
XM17 shbn ph1 vbn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ only recharges 50 fF

* share with the sense caps during ph2
XM18 sharep ph2 outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ transmission gate over the output swing
XM19 sharep ph2b outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ transmission gate over the output swing
XM20 sharen ph2 outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ transmission gate over the output swing
XM21 sharen ph2b outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ transmission gate over the output swing
XM22 shbp ph2 cmfb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ only shares 50 fF
XM23 shbn ph2 cmfb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ only shares 50 fF

* wiring
cw_outp outp vss 20f
cw_outn outn vss 20f
.ends ota
