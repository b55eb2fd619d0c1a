* burdenlog top level

.include logcore.spice
.include dda_pairs.spice
.include dda_gain.spice
.include ptat.spice
.include ktrim.spice
.include refbuf.spice
.include cdac.spice
.include comparator.spice

.subckt burdenlog VDDA VSSA IIN IREF VMID SAMPLE SAMPLE_TOP PRECHARGE STROBE
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 COMP
+ TRIM_K6 TRIM_K5 TRIM_K4 TRIM_K3 TRIM_K2 TRIM_K1 TRIM_K0

* log core
xlog IIN IREF VSSA logcore

* bias and references
xptat VDDA VSSA VPTAT IB1 IB2 IB3 IB4 ptat
xktrim VDDA VSSA VPTAT VTRIM TRIM_K6 TRIM_K5 TRIM_K4 TRIM_K3 TRIM_K2 TRIM_K1 TRIM_K0 ktrim
xrefbuf VDDA VSSA IB2 VTRIM VREF refbuf

* VR follows REF so both DDA pairs stay balanced
xvrbuf VDDA VSSA IB3 IREF VR refbuf

* amplifier, gain of 2
xpairs VDDA TAIL1 TAIL2 IIN IREF FB VR D1P D1N D2P D2N dda_pairs
xgain VDDA VSSA IB1 TAIL1 TAIL2 D1P D1N D2P D2N VA VR FB dda_gain

* converter
xdac VDDA VSSA VA VR VREF VMID TOPP TOPN SAMPLE SAMPLE_TOP PRECHARGE
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 cdac
xcomp VDDA VSSA IB4 TOPP TOPN STROBE COMP COMPN comparator

.ends burdenlog
