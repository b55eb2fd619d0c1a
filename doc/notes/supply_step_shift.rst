Code shift from a supply step
=============================

supply_step steps VDDA by 10 mV 5 us before a conversion samples, and compares that conversion with the one
before it at the same current. It gave +6.0 LSB at 10 nA and -1.1 LSB at 200 uA at tt, +8.1 and -2.7 LSB at ss,
and +4.3 and +0.5 LSB at ff (signoff sim, extracted log core and pairs), against the 1 LSB of the stretch row
supply_step_shift.

The bench steps VDDA up before the 10 nA conversion and back down before the 200 uA one, so the 200 uA figure
is the shift for a step down. A step up therefore raises the code at both ends at tt and ss (+6.0 and +1.1 LSB at
tt), which a larger VREF would not do, since it pulls both ends toward mid-scale. The shift acts as an offset on
VA - VR that is larger at 10 nA, where the input node is slowest. The review of the drawn core traces most of it
to the DDA's output stage, whose gate is tied to VA through the Miller capacitor. A first reading of the figures
took the opposite signs for a change of the reference.

refbuf's n-wells did couple a step into VREF (+543 uV at tt 5 us after a 10 mV step), and they now sit on a node
filtered from VDDA ("refbuf's pair wells carried supply steps into VREF"). That changed the shift at 10 nA by
little, and the supply of the converter must still be quiet during conversions. The README states the figures.
