* lyssram column slice
.subckt lyssram_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHI_N WRI D EQ SMP_N PWR PWR_N OLE Q VDD VSS

xcell0 BL BLB WL0 VDD VSS lyssram_bitcell
xcell1 BL BLB WL1 VDD VSS lyssram_bitcell
xcell2 BL BLB WL2 VDD VSS lyssram_bitcell
xcell3 BL BLB WL3 VDD VSS lyssram_bitcell
xcell4 BL BLB WL4 VDD VSS lyssram_bitcell
xcell5 BL BLB WL5 VDD VSS lyssram_bitcell
xcell6 BL BLB WL6 VDD VSS lyssram_bitcell
xcell7 BL BLB WL7 VDD VSS lyssram_bitcell
xcell8 BL BLB WL8 VDD VSS lyssram_bitcell
xcell9 BL BLB WL9 VDD VSS lyssram_bitcell
xcell10 BL BLB WL10 VDD VSS lyssram_bitcell
xcell11 BL BLB WL11 VDD VSS lyssram_bitcell
xcell12 BL BLB WL12 VDD VSS lyssram_bitcell
xcell13 BL BLB WL13 VDD VSS lyssram_bitcell
xcell14 BL BLB WL14 VDD VSS lyssram_bitcell
xcell15 BL BLB WL15 VDD VSS lyssram_bitcell

xprecharge BL BLB PCHI_N VDD lyssram_precharge
xwrite BL BLB D WRI VDD VSS lyssram_write_driver
xsense BL BLB EQ SMP_N PWR PWR_N OUT OUTB VDD VSS lyssram_sense_amp
xlatch OUT OUTB OLE Q VDD VSS lyssram_output_latch
.ends lyssram_column
