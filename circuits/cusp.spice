* hard macro: lna, wake-up sequencer and enable drivers

.subckt cusp VDD VSS RFIN OUTP OUTN IBIAS EN CLK FC_CYC0 FC_CYC1 FC_CYC2 FC_CYC3 READY GAIN_LO
* enable drivers, no clock needed for power-down
xenbuf EN VSS VSS VDD VDD ENA sky130_fd_sc_hd__buf_2
xeninv ENA VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_2

xseq CLK ENA FC_CYC0 FC_CYC1 FC_CYC2 FC_CYC3 FC CLAMP READY VDD VSS cusp_seq
xfcinv FC VSS VSS VDD VDD FCB sky130_fd_sc_hd__inv_1

* gain-step drivers, static like the enable
xglobuf GAIN_LO VSS VSS VDD VDD GLO sky130_fd_sc_hd__buf_2
xgloinv GLO VSS VSS VDD VDD GLOB sky130_fd_sc_hd__inv_2

xlna VDD VSS RFIN OUTP OUTN IBIAS ENA ENB FC FCB CLAMP GLO GLOB lna
.ends cusp
