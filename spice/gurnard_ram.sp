* gurnard_ram: sequencer and core
.subckt gurnard_ram CLK RSTN CEN WEN A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD VPC VSS
xseq CLK RSTN CEN WEN A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 RA0 RA1 RA2 RA3 CA0 CA1 WLE CSE RDEN WE
+ DW0 DW1 DW2 DW3 DLPRE VDD VSS gr_seq
xcore RA0 RA1 RA2 RA3 CA0 CA1 WLE CSE RDEN WE DW0 DW1 DW2 DW3 DLPRE Q0 Q1 Q2 Q3 VDD VPC VSS gr_core
.ends gurnard_ram
