* Joivane stage 1: bootstrapped sampling, gain-of-4 MDAC and 2.5-bit sub-ADC
.subckt stage1 vinp vinn vrefp vrefn vcm ibias tap6 tap10 tap14 tap18 tap22 tap26
+ phi1 phi1b phi1e phi1eb phi2 phi2b cmp1 outp outn t0 t1 t2 t3 t4 t5 vdd vss

* INPUT SWITCHES
xbootp vinp bp1p bp2p bp3p bp4p phi1 phi1b vdd vss bootstrap
xbootn vinn bp1n bp2n bp3n bp4n phi1 phi1b vdd vss bootstrap

* MDAC
* The drawn core holds mdac_array and the ota; its OTA outputs and array outputs are joined here.
xcore bp1p bp2p bp3p bp4p bp1n bp2n bp3n bp4n sump sumn outp outn outp outn cmfb ibias
+ up0 up1 up2 down0 down1 down2 mid0 mid1 mid2 phi1 phi1b phi1e phi1eb phi2 phi2b
+ vrefp vrefn vcm vdd vss mdac_core

* SUB-ADC
xcmp0 vinp vinn tap6 tap26 cmp1 t0 tb0 vdd vss comparator
xcmp1 vinp vinn tap10 tap22 cmp1 t1 tb1 vdd vss comparator
xcmp2 vinp vinn tap14 tap18 cmp1 t2 tb2 vdd vss comparator
xcmp3 vinp vinn tap18 tap14 cmp1 t3 tb3 vdd vss comparator
xcmp4 vinp vinn tap22 tap10 cmp1 t4 tb4 vdd vss comparator
xcmp5 vinp vinn tap26 tap6 cmp1 t5 tb5 vdd vss comparator
xdac t0 t1 t2 t3 t4 t5 phi2 up0 up1 up2 down0 down1 down2 mid0 mid1 mid2 vdd vss dac_driver

* WIRE LOADS
* Estimates for the wires outside the drawn core
cw_bp1p bp1p vss 2f
cw_bp2p bp2p vss 2f
cw_bp3p bp3p vss 2f
cw_bp4p bp4p vss 2f
cw_bp1n bp1n vss 2f
cw_bp2n bp2n vss 2f
cw_bp3n bp3n vss 2f
cw_bp4n bp4n vss 2f
cw_vinp vinp vss 20f
cw_vinn vinn vss 20f
cw_t0 t0 vss 5f
cw_t1 t1 vss 5f
cw_t2 t2 vss 5f
cw_t3 t3 vss 5f
cw_t4 t4 vss 5f
cw_t5 t5 vss 5f
cw_up0 up0 vss 5f
cw_up1 up1 vss 5f
cw_up2 up2 vss 5f
cw_down0 down0 vss 5f
cw_down1 down1 vss 5f
cw_down2 down2 vss 5f
cw_mid0 mid0 vss 5f
cw_mid1 mid1 vss 5f
cw_mid2 mid2 vss 5f
.ends stage1
