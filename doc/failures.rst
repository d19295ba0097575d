Design failures
===============

Each entry is a failure met while the stage was designed, with its cause and the fix that was made.
Figures come from the schematic unless an entry says otherwise.

Encoder flag one conversion early after a range change
------------------------------------------------------

In the first ramp at tt (schematic), the conversion that toggled RANGE inside its own ph1 was flagged
as 1 Vpp although it converted with gain 2. The adc_bridge in front of the encoder had separate low
and high thresholds, and an input between them is unknown. When an analog time point fell inside
that band on a clock rise, the encoder saw two rising edges (0 to X, X to 1), so the flag pipeline
advanced twice. The bridge now uses one threshold at half the supply, and the bench pulses the reset
low after time zero so that the asynchronous reset is seen as an edge.

