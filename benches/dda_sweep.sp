* DDA transfer over the input range

.include ../spice/logcore.spice
.include ../spice/dda_pairs.spice
.include ../spice/dda_gain.spice
.include ../spice/refbuf.spice

* supply and bias
vdd VDD 0 {vdd}
ibias 0 IBIAS dc 1u
ibiaslow 0 IBIASLOW dc 1u
ibiashigh 0 IBIASHIGH dc 1u

* swept amplifier, IN driven from REF plus a step
iref 0 REF dc 1.4u
xlog INLOG REF 0 logcore
iinlog 0 INLOG dc 1.4u
ein INREF 0 REF 0 1
vstep IN INREF dc 0
ibvr 0 IBVR dc 1u
xvrbuf VDD 0 IBVR REF VR refbuf
xpairs VDD TAIL1 TAIL2 IN REF FB VR D1P D1N D2P D2N dda_pairs
xgain VDD 0 IBIAS TAIL1 TAIL2 D1P D1N D2P D2N VA VR FB dda_gain
cload VA 0 2.7p

* real log core at 10 nA
iinlow 0 INLOW dc 10n
csenselow INLOW 0 2p
ireflow 0 REFLOW dc 1.4u
xloglow INLOW REFLOW 0 logcore
ibvrlow 0 IBVRLOW dc 1u
xvrbuflow VDD 0 IBVRLOW REFLOW VRLOW refbuf
xpairslow VDD TAIL1LOW TAIL2LOW INLOW REFLOW FBPLOW VRPLOW D1PLOW D1NLOW D2PLOW D2NLOW dda_pairs
xgainlow VDD 0 IBIASLOW TAIL1LOW TAIL2LOW D1PLOW D1NLOW D2PLOW D2NLOW VALOW VRLOW FBGLOW dda_gain
cloadlow VALOW 0 2.7p

* hold pair 2 gate at VR's operating point, as in the loop bench
rholdlow VRLOW VRHOLDLOW 1g
choldlow VRHOLDLOW 0 1
eholdlow VRPLOW 0 VRHOLDLOW 0 1

* loop probes at FB
vprobelow FBPLOW FBGLOW dc 0 ac 0
iprobelow 0 FBGLOW dc 0 ac 0

* real log core at 200 uA
iinhigh 0 INHIGH dc 200u
csensehigh INHIGH 0 2p
irefhigh 0 REFHIGH dc 1.4u
xloghigh INHIGH REFHIGH 0 logcore
ibvrhigh 0 IBVRHIGH dc 1u
xvrbufhigh VDD 0 IBVRHIGH REFHIGH VRHIGH refbuf
xpairshigh VDD TAIL1HIGH TAIL2HIGH INHIGH REFHIGH FBPHIGH VRPHIGH D1PHIGH D1NHIGH D2PHIGH D2NHIGH dda_pairs
xgainhigh VDD 0 IBIASHIGH TAIL1HIGH TAIL2HIGH D1PHIGH D1NHIGH D2PHIGH D2NHIGH VAHIGH VRHIGH FBGHIGH dda_gain
cloadhigh VAHIGH 0 2.7p

* hold pair 2 gate at VR's operating point, as in the loop bench
rholdhigh VRHIGH VRHOLDHIGH 1g
choldhigh VRHOLDHIGH 0 1
eholdhigh VRPHIGH 0 VRHOLDHIGH 0 1

* loop probes at FB
vprobehigh FBPHIGH FBGHIGH dc 0 ac 0
iprobehigh 0 FBGHIGH dc 0 ac 0

.control
save v(VA) v(VR) v(IN) v(REF) v(VALOW) v(VAHIGH) v(VRLOW) v(VRHIGH) v(FBGLOW) v(FBPLOW) v(FBGHIGH) v(FBPHIGH) i(vprobelow) i(vprobehigh)

* sweep IN - REF over plus and minus 0.15 V
dc vstep -0.15 0.15 0.005
let vout = v(VA) - v(VR)
let vdiff = v(IN) - v(REF)
let last = length(vdiff) - 1
let mid = last/2
let offset = vout[mid]
let gain_low = (vout[0] - offset)/vdiff[0]
let gain_high = (vout[last] - offset)/vdiff[last]
let error_low_pct = 100*(gain_low/2 - 1)
let error_high_pct = 100*(gain_high/2 - 1)
let gain_error_pct = max(abs(error_low_pct), abs(error_high_pct))
let va_low_v = v(VALOW)[0]
let va_high_v = v(VAHIGH)[0]
print error_low_pct
print error_high_pct
print gain_error_pct
print va_low_v
print va_high_v

* loop gain at 10 nA and 200 uA, voltage then current injection
alter @vprobelow[acmag] = 1
alter @vprobehigh[acmag] = 1
ac lin 1 0.1 0.1
let tvlow = -v(FBGLOW)/v(FBPLOW)
let tvhigh = -v(FBGHIGH)/v(FBPHIGH)
alter @vprobelow[acmag] = 0
alter @vprobehigh[acmag] = 0
alter @iprobelow[acmag] = 1
alter @iprobehigh[acmag] = 1
ac lin 1 0.1 0.1
let tilow = (1 + i(vprobelow))/(-i(vprobelow))
let tihigh = (1 + i(vprobehigh))/(-i(vprobehigh))
let tlow = (ac1.tvlow*tilow - 1)/(ac1.tvlow + tilow + 2)
let thigh = (ac1.tvhigh*tihigh - 1)/(ac1.tvhigh + tihigh + 2)
let loop_gain_low_db = db(tlow)
let loop_gain_high_db = db(thigh)
let loop_gain_end_db = min(loop_gain_low_db, loop_gain_high_db)
print loop_gain_low_db
print loop_gain_high_db
print loop_gain_end_db
.endc
.end
