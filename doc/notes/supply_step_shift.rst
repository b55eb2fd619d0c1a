Code shift from a supply step
=============================

supply_step steps VDDA by 10 mV 5 us before a conversion samples, and compares that conversion with the one
before it at the same current. It gave +6.0 LSB at 10 nA and -1.1 LSB at 200 uA at tt, +8.1 and -2.7 LSB at ss,
and +4.3 and +0.5 LSB at ff (signoff sim, extracted log core and pairs), against the 1 LSB of the stretch row
supply_step_shift.

At tt and ss the opposite signs at the two ends point to a change of the reference, as a larger VREF pulls every code toward
mid-scale. The review of the first cut saw VREF rise by 1.16 mV 0.5 us after a 10 mV step, through refbuf's pair,
whose n-wells sit on VDDA. The larger shift at 10 nA than at 200 uA suggests a second, offset-like term there.
Neither mechanism was isolated in a run. The supply of the converter must be quiet during conversions, and the
README states the figures. No change was made for it.
