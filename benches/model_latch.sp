* Latch offsets under the kit's mismatch

* A latch this close to its threshold turns on numerical error: at reltol 1e-3 the decisions dithered
* over 8 mV at ff_hot, at 1e-4 they turn within one step.
.options reltol=1e-4

* supply
vsupply vsup 0 {vdd}
rsupply vsup vdd 0.2

* strobe with real edges, 4 ns period
vstrobe strobe_s 0 pulse(0 {vdd} 10n 100p 100p 1.9n 4n)
rstrobe strobe_s strobe 50
cw_strobe strobe 0 30f

* differential ramp from -40 mV to +40 mV about the generators' reset level, 4 mV a strobe
.param sweep_span=0.08 sweep_start=10n sweep_stop=90n
vrampp rampp 0 pwl(0 {0.65 - sweep_span / 4} {sweep_start} {0.65 - sweep_span / 4} {sweep_stop} {0.65 + sweep_span / 4})
vrampn rampn 0 pwl(0 {0.65 + sweep_span / 4} {sweep_start} {0.65 + sweep_span / 4} {sweep_stop} {0.65 - sweep_span / 4})

* eight latches, each its own draw, inputs loaded like a generator top plate (16 units of 25 fF)
* The 200 ohm sources settle each kick-back with an 80 ps time constant, long before the next strobe.
rinp1 rampp inp1 200
rinn1 rampn inn1 200
cinp1 inp1 0 400f
cinn1 inn1 0 400f
xlatch1 inp1 inn1 strobe q1 qb1 vdd 0 strongarm
cq1 q1 0 30f
cqb1 qb1 0 30f
rinp2 rampp inp2 200
rinn2 rampn inn2 200
cinp2 inp2 0 400f
cinn2 inn2 0 400f
xlatch2 inp2 inn2 strobe q2 qb2 vdd 0 strongarm
cq2 q2 0 30f
cqb2 qb2 0 30f
rinp3 rampp inp3 200
rinn3 rampn inn3 200
cinp3 inp3 0 400f
cinn3 inn3 0 400f
xlatch3 inp3 inn3 strobe q3 qb3 vdd 0 strongarm
cq3 q3 0 30f
cqb3 qb3 0 30f
rinp4 rampp inp4 200
rinn4 rampn inn4 200
cinp4 inp4 0 400f
cinn4 inn4 0 400f
xlatch4 inp4 inn4 strobe q4 qb4 vdd 0 strongarm
cq4 q4 0 30f
cqb4 qb4 0 30f
rinp5 rampp inp5 200
rinn5 rampn inn5 200
cinp5 inp5 0 400f
cinn5 inn5 0 400f
xlatch5 inp5 inn5 strobe q5 qb5 vdd 0 strongarm
cq5 q5 0 30f
cqb5 qb5 0 30f
rinp6 rampp inp6 200
rinn6 rampn inn6 200
cinp6 inp6 0 400f
cinn6 inn6 0 400f
xlatch6 inp6 inn6 strobe q6 qb6 vdd 0 strongarm
cq6 q6 0 30f
cqb6 qb6 0 30f
rinp7 rampp inp7 200
rinn7 rampn inn7 200
cinp7 inp7 0 400f
cinn7 inn7 0 400f
xlatch7 inp7 inn7 strobe q7 qb7 vdd 0 strongarm
cq7 q7 0 30f
cqb7 qb7 0 30f
rinp8 rampp inp8 200
rinn8 rampn inn8 200
cinp8 inp8 0 400f
cinn8 inn8 0 400f
xlatch8 inp8 inn8 strobe q8 qb8 vdd 0 strongarm
cq8 q8 0 30f
cqb8 qb8 0 30f
