* StrongARM latch

.subckt strongarm inp inn strobe q qb vdd vss

* invert strobe
XMIP strobeb strobe vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ slow rise, so XMEQ joins xa and xb before the resets pull them down
XMIN strobeb strobe vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falls in under 50 ps

* steer the tail current
XMT tail strobeb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair current for 2 ns at ss
XMA da inp tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ latch offset sigma 7.8 mV at tt over eight latches (model bench), within the flash rows
XMB db inn tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XMA

* regenerate
XMPA xa xb da vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration gain
XMPB xb xa db vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMPA
XMNA xa xb vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, keeps its offset share low
XMNB xb xa vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMNA

* pull down in reset, da and db against kick-back
XMRA xa strobeb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets xa within ph1
XMRB xb strobeb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to XMRA
XMKA da strobeb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ kick-back, holds da low in reset
XMKB db strobeb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to XMKA

* buffer the outputs
XMQ1P qn xb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load on xb
XMQ1N qn xb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ light load on xb
XMQ2P q qn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 30 fF decode and bridge, and holds q within 40 mV when the decode stacks switch on ph2
XMQ2N q qn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as XMQ2P
XMB1P qbn xa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load on xa
XMB1N qbn xa vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ light load on xa
XMB2P qb qbn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as XMQ2P
XMB2N qb qbn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as XMQ2P
XMCQNN vss qn vss vss sky130_fd_pr__nfet_01v8 L=0.6 W=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ load slows qn, so the output stage kicks its own output less
XMCQNP vdd qn vdd vdd sky130_fd_pr__pfet_01v8 L=0.6 W=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ pairs with XMCQNN
XMCQBNN vss qbn vss vss sky130_fd_pr__nfet_01v8 L=0.6 W=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ load slows qbn, so the output stage kicks its own output less
XMCQBNP vdd qbn vdd vdd sky130_fd_pr__pfet_01v8 L=0.6 W=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ pairs with XMCQBNN

* keep xa and xb above vss
* As strobe rises, the reset nfets leave their channel charge on xa and xb, and the winning side then pulls the
* losing side below vss through the cross-coupled gates. The dummies put back a little more charge than the
* resets leave. As strobe falls, the falling side pulls the other below vss through XMPA or XMPB, so XMEQ joins
* xa and xb before the resets turn on.
XMDA xa strobe xa vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, minimum size, takes about 80 ps more to decide at ss
XMDB xb strobe xb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XMDA
XMEQ xa strobe xb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds the reset dip within 45 mV at ff, 1.9 V, -40 C, high R and C, costs 20 ps of decision at ss

.ends
