* lyssram core input buffer
.subckt lyssram_buffer A Y VDD VSS
* first stage minimum, second sized for a few fF of gate and wire
xn1 mid A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xp1 mid A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xn2 Y mid VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xp2 Y mid VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends lyssram_buffer
