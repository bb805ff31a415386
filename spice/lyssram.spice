* lyssram top level
.subckt lyssram CLK RST_N CS WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ TRIM0 TRIM1 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VDDC VSS

* controller on its own supply
xctrl CLK RST_N CS WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ PCH_N WLEN SENSE WREN VDDC VSS lyssram_ctrl

xcore AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ PCH_N WLEN SENSE WREN TRIM0 TRIM1 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS lyssram_core

* estimated wire from the controller to the core buffers
cwire_pch_n PCH_N VSS 3f
cwire_wlen WLEN VSS 3f
cwire_sense SENSE VSS 3f
cwire_wren WREN VSS 3f
.ends lyssram
