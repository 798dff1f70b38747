* ideal two-pole loops in place of the core, for the loop-gain measurement test
.param cm_gain=300 cm_pole1=20e3 cm_pole2=20e6
.param inv_gain=10 inv_pole1=1e6 inv_pole2=5e6

.subckt standin_cmfb VSS
rtail TAIL VSS 1k
rmid MID VSS 1k
.ends standin_cmfb

.subckt core VDD VSS RFIN OUTP OUTN CMO CMG INVF INVG VCG VB5 VB2 VPB VTAIL IREF VREP ENA FC FCB CLAMP GLO GLOB GLOI
xcmfb VSS standin_cmfb
rfin RFIN 0 50
routp OUTP 0 1k
routn OUTN 0 1k

gcm1 0 CM1 CMG 0 1m
rcm1 CM1 0 1k
ccm1 CM1 0 {1 / (6.2832 * 1k * cm_pole1)}
gcm2 0 CM2 CM1 0 1m
rcm2 CM2 0 1k
ccm2 CM2 0 {1 / (6.2832 * 1k * cm_pole2)}
* 100 ohm driver into a 1 Mohm load, so both probe injections stay finite
ecm CMDRIVE 0 CM2 0 {-cm_gain}
rcmout CMDRIVE CMO 100
rcmload CMG 0 1meg

ginv1 0 INV1 INVG 0 1m
rinv1 INV1 0 1k
cinv1 INV1 0 {1 / (6.2832 * 1k * inv_pole1)}
ginv2 0 INV2 INV1 0 1m
rinv2 INV2 0 1k
cinv2 INV2 0 {1 / (6.2832 * 1k * inv_pole2)}
einv INVDRIVE 0 INV2 0 {-inv_gain}
rinvout INVDRIVE INVF 100
rinvload INVG 0 1meg
.ends core

.subckt bias VDD VSS IBIAS VCG VB5 VB2 VPB VTAIL IREF IREP ENA ENB FC FCB
ribias IBIAS 0 10k
riref IREF 0 40k
rirep IREP 0 1k
.ends bias
