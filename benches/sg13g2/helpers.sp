* sense-enable and precharge drivers and output load for the sg13g2 benches
* the second SAE stage drives the tail and isolation gates (2.6 um of gate at 0.13 um), and the first
* stage is a quarter of the second, so the SAE edge is no slower than a fan-out of four

.subckt sae_driver IN OUT VDDD VSS
Xfirst_n middle IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xfirst_p middle IN VDDD VDDD sg13_lv_pmos w=0.30u l=0.13u
Xsecond_n OUT middle VSS VSS sg13_lv_nmos w=0.60u l=0.13u
Xsecond_p OUT middle VDDD VDDD sg13_lv_pmos w=1.20u l=0.13u
.ends sae_driver

* the column's PRE_N buffer, of which the benches count only the share that sa_latch adds
.subckt pre_n_driver IN OUT VDDD VSS
Xbuffer IN OUT VDDD VSS sae_driver
.ends pre_n_driver

* four copies of the output inverter of sa_latch
.subckt fo4_load IN VDDL VSS
Xload1_n out1 IN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Xload1_p out1 IN VDDL VDDL sg13_lv_pmos w=0.60u l=0.13u
Xload2_n out2 IN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Xload2_p out2 IN VDDL VDDL sg13_lv_pmos w=0.60u l=0.13u
Xload3_n out3 IN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Xload3_p out3 IN VDDL VDDL sg13_lv_pmos w=0.60u l=0.13u
Xload4_n out4 IN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Xload4_p out4 IN VDDL VDDL sg13_lv_pmos w=0.60u l=0.13u
.ends fo4_load

* address bits from the predecoder's latch, on the clean supply
.subckt address_driver IN OUT VDDD VSS
Xfirst_n middle IN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Xfirst_p middle IN VDDD VDDD sg13_lv_pmos w=0.60u l=0.13u
Xsecond_n OUT middle VSS VSS sg13_lv_nmos w=1.20u l=0.13u
Xsecond_p OUT middle VDDD VDDD sg13_lv_pmos w=2.40u l=0.13u
.ends address_driver

* the kit's models hold no metal resistor, so Metal1 and Via1 take the values of the kit's extraction
* (110 mohm and 9 ohm typical, 135 mohm and 20 ohm high, 85 mohm and 5 ohm low) at the passive corner
* that rsh_rsil of the kit's resistor section selects
.param metal1_sheet = {rsh_rsil < 6.5 ? 0.085 : (rsh_rsil > 7.5 ? 0.135 : 0.110)}
.param via1_resistance = {rsh_rsil < 6.5 ? 5 : (rsh_rsil > 7.5 ? 20 : 9)}

* local VDD rail of Metal1, 320 um by 0.36 um in four pieces, fed through two vias at its far end
.subckt supply_rail GRID LOCAL VSS
Rvia1 GRID tap {via1_resistance}
Rvia2 GRID tap {via1_resistance}
Rpiece1 tap rail1 {metal1_sheet * 80 / 0.36}
Cpiece1 rail1 VSS 7.37f
Rpiece2 rail1 rail2 {metal1_sheet * 80 / 0.36}
Cpiece2 rail2 VSS 7.37f
Rpiece3 rail2 rail3 {metal1_sheet * 80 / 0.36}
Cpiece3 rail3 VSS 7.37f
Rpiece4 rail3 LOCAL {metal1_sheet * 80 / 0.36}
Cpiece4 LOCAL VSS 7.37f
.ends supply_rail

* word line of a 128-cell row in four pieces of 32 cells
* each piece's access gates are 32 devices in parallel through the kit's multiplier on the side that
* holds 0, whose channel forms as the line rises, and 32 on the side that holds 1, whose channel does
* not; one device of 32 fingers would give about a fifth less gate capacitance
.subckt row WL HIGH VSS
Rpiece1 WL wl1 {metal1_sheet * 80 / 0.16}
Cpiece1 wl1 VSS 11.4f
Xzero1 VSS wl1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=32
Xone1 HIGH wl1 HIGH VSS sg13_lv_nmos w=0.3u l=0.13u m=32
Rpiece2 wl1 wl2 {metal1_sheet * 80 / 0.16}
Cpiece2 wl2 VSS 11.4f
Xzero2 VSS wl2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=32
Xone2 HIGH wl2 HIGH VSS sg13_lv_nmos w=0.3u l=0.13u m=32
Rpiece3 wl2 wl3 {metal1_sheet * 80 / 0.16}
Cpiece3 wl3 VSS 11.4f
Xzero3 VSS wl3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=32
Xone3 HIGH wl3 HIGH VSS sg13_lv_nmos w=0.3u l=0.13u m=32
Rpiece4 wl3 wl4 {metal1_sheet * 80 / 0.16}
Cpiece4 wl4 VSS 11.4f
Xzero4 VSS wl4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=32
Xone4 HIGH wl4 HIGH VSS sg13_lv_nmos w=0.3u l=0.13u m=32
.ends row

* two-input NAND, nmos in series
.subckt decoder_nand A B OUT VDDR VSS
Xpull_up_a OUT A VDDR VDDR sg13_lv_pmos w=3.4u l=0.13u
Xpull_up_b OUT B VDDR VDDR sg13_lv_pmos w=3.4u l=0.13u
Xpull_down_a OUT A series VSS sg13_lv_nmos w=3.4u l=0.13u
Xpull_down_b series B VSS VSS sg13_lv_nmos w=3.4u l=0.13u
.ends decoder_nand

* inverting word-line driver
.subckt word_line_driver IN WL VDDR VSS
Xpull_up WL IN VDDR VDDR sg13_lv_pmos w=10u l=0.13u ng=4
Xpull_down WL IN VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
.ends word_line_driver

* 2-to-4 NAND row decoder of the article's Fig. 10 with its rows, HIGH at the cells' stored 1
.subckt row_decoder A0 A1 WL0 WL1 WL2 WL3 VDDR HIGH VSS
Xinvert0_n a0b A0 VSS VSS sg13_lv_nmos w=1.7u l=0.13u
Xinvert0_p a0b A0 VDDR VDDR sg13_lv_pmos w=3.4u l=0.13u
Xinvert1_n a1b A1 VSS VSS sg13_lv_nmos w=1.7u l=0.13u
Xinvert1_p a1b A1 VDDR VDDR sg13_lv_pmos w=3.4u l=0.13u

Xnand0 a0b a1b select0 VDDR VSS decoder_nand
Xnand1 A0 a1b select1 VDDR VSS decoder_nand
Xnand2 a0b A1 select2 VDDR VSS decoder_nand
Xnand3 A0 A1 select3 VDDR VSS decoder_nand

Xdriver0 select0 WL0 VDDR VSS word_line_driver
Xdriver1 select1 WL1 VDDR VSS word_line_driver
Xdriver2 select2 WL2 VDDR VSS word_line_driver
Xdriver3 select3 WL3 VDDR VSS word_line_driver

Xrow0 WL0 HIGH VSS row
Xrow1 WL1 HIGH VSS row
Xrow2 WL2 HIGH VSS row
Xrow3 WL3 HIGH VSS row
.ends row_decoder

* write driver of one bitline, an nmos pulling the line to VSS behind two inverters
.subckt write_driver IN LINE VDDD VSS
Xfirst_n middle IN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Xfirst_p middle IN VDDD VDDD sg13_lv_pmos w=0.60u l=0.13u
Xsecond_n gate middle VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Xsecond_p gate middle VDDD VDDD sg13_lv_pmos w=0.60u l=0.13u
Xpull_down LINE gate VSS VSS sg13_lv_nmos w=1.0u l=0.13u
.ends write_driver

* word line of one column, which carries the access gates of a single cell
.subckt column_word_line_driver IN WL VDDR VSS
Xfirst_n middle IN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Xfirst_p middle IN VDDR VDDR sg13_lv_pmos w=0.60u l=0.13u
Xsecond_n WL middle VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Xsecond_p WL middle VDDR VDDR sg13_lv_pmos w=0.60u l=0.13u
.ends column_word_line_driver
