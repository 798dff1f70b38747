* drawn core: signal path, common-mode loop and switches

.subckt core VDD VSS RFIN OUTP OUTN CMO CMG INVF INVG VCG VB5 VB2 VPB VTAIL IREF VREP ENA FC FCB CLAMP GLO GLOB GLOI
xcg RFIN OUTP VCG VB5 SINK VSS cg_stage
xcs RFIN OUTN VB2 SB2 VSS cs_stage
xloads VDD VSS OUTP OUTN CMG INVO RFIN SHP SHN CXB SB4 loads
xinv VDD VSS RFIN INVO INVF INVG VPB INVL ff_inv
xcmfb VDD VSS OUTP OUTN CMO VTAIL IREF VREP MID TAIL cmfb
xsw VDD VSS CMO VREP OUTP OUTN ENA FC FCB CLAMP GLO GLOB GLOI SHP SHN CXB SB2 SB4 INVO INVL switches
.ends core
