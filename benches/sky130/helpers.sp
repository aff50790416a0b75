* sense-enable and precharge drivers and output load for the sky130 benches

.subckt sae_driver IN OUT VDDD VSS
Xfirst_n middle IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfirst_p middle IN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xsecond_n OUT middle VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsecond_p OUT middle VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends sae_driver

* the column's PRE_N buffer, of which the benches count only the share that sa_latch adds
.subckt pre_n_driver IN OUT VDDD VSS
Xbuffer IN OUT VDDD VSS sae_driver
.ends pre_n_driver

.subckt fo4_load IN VDDL VSS
Xload1_n out1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xload1_p out1 IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xload2_n out2 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xload2_p out2 IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xload3_n out3 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xload3_p out3 IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xload4_n out4 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xload4_p out4 IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends fo4_load

* address bits from the predecoder's latch, on the clean supply
.subckt address_driver IN OUT VDDD VSS
Xfirst_n middle IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfirst_p middle IN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xsecond_n OUT middle VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
Xsecond_p OUT middle VDDD VDDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
.ends address_driver

* local VDD rail of met1, 400 um by 0.48 um in four pieces, fed through two vias at its far end
.subckt supply_rail GRID LOCAL VSS
Rvia1 GRID tap mrcvia
Rvia2 GRID tap mrcvia
Rpiece1 tap rail1 sky130_fd_pr__res_generic_m1 w=0.48 l=100
Cpiece1 rail1 VSS 18.6f
Rpiece2 rail1 rail2 sky130_fd_pr__res_generic_m1 w=0.48 l=100
Cpiece2 rail2 VSS 18.6f
Rpiece3 rail2 rail3 sky130_fd_pr__res_generic_m1 w=0.48 l=100
Cpiece3 rail3 VSS 18.6f
Rpiece4 rail3 LOCAL sky130_fd_pr__res_generic_m1 w=0.48 l=100
Cpiece4 LOCAL VSS 18.6f
.ends supply_rail

* word line of a 128-cell row in four pieces of 32 cells
* each piece's access gates are two devices of 32 fingers, one on the side that holds 0, whose channel
* forms as the line rises, and one on the side that holds 1, whose channel does not
.subckt row WL HIGH VSS
Rpiece1 WL wl1 sky130_fd_pr__res_generic_m1 w=0.14 l=100
Cpiece1 wl1 VSS 17.3f
Xzero1 VSS wl1 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32
Xone1 HIGH wl1 HIGH VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32
Rpiece2 wl1 wl2 sky130_fd_pr__res_generic_m1 w=0.14 l=100
Cpiece2 wl2 VSS 17.3f
Xzero2 VSS wl2 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32
Xone2 HIGH wl2 HIGH VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32
Rpiece3 wl2 wl3 sky130_fd_pr__res_generic_m1 w=0.14 l=100
Cpiece3 wl3 VSS 17.3f
Xzero3 VSS wl3 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32
Xone3 HIGH wl3 HIGH VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32
Rpiece4 wl3 wl4 sky130_fd_pr__res_generic_m1 w=0.14 l=100
Cpiece4 wl4 VSS 17.3f
Xzero4 VSS wl4 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32
Xone4 HIGH wl4 HIGH VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32
.ends row

* two-input NAND, nmos in series
.subckt decoder_nand A B OUT VDDR VSS
Xpull_up_a OUT A VDDR VDDR sky130_fd_pr__pfet_01v8 w=5.33 l=0.15 ad=1.55 as=1.55 pd=11.24 ps=11.24
Xpull_up_b OUT B VDDR VDDR sky130_fd_pr__pfet_01v8 w=5.33 l=0.15 ad=1.55 as=1.55 pd=11.24 ps=11.24
Xpull_down_a OUT A series VSS sky130_fd_pr__nfet_01v8 w=5.33 l=0.15 ad=1.55 as=1.55 pd=11.24 ps=11.24
Xpull_down_b series B VSS VSS sky130_fd_pr__nfet_01v8 w=5.33 l=0.15 ad=1.55 as=1.55 pd=11.24 ps=11.24
.ends decoder_nand

* inverting word-line driver
.subckt word_line_driver IN WL VDDR VSS
Xpull_up WL IN VDDR VDDR sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xpull_down WL IN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends word_line_driver

* 2-to-4 NAND row decoder of the article's Fig. 10 with its rows, HIGH at the cells' stored 1
.subckt row_decoder A0 A1 WL0 WL1 WL2 WL3 VDDR HIGH VSS
Xinvert0_n a0b A0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.67 l=0.15 ad=0.77 as=0.77 pd=5.92 ps=5.92
Xinvert0_p a0b A0 VDDR VDDR sky130_fd_pr__pfet_01v8 w=5.34 l=0.15 ad=1.55 as=1.55 pd=11.26 ps=11.26
Xinvert1_n a1b A1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.67 l=0.15 ad=0.77 as=0.77 pd=5.92 ps=5.92
Xinvert1_p a1b A1 VDDR VDDR sky130_fd_pr__pfet_01v8 w=5.34 l=0.15 ad=1.55 as=1.55 pd=11.26 ps=11.26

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
Xfirst_n middle IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfirst_p middle IN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xsecond_n gate middle VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsecond_p gate middle VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xpull_down LINE gate VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
.ends write_driver

* word line of one column, which carries the access gates of a single cell
.subckt column_word_line_driver IN WL VDDR VSS
Xfirst_n middle IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfirst_p middle IN VDDR VDDR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xsecond_n WL middle VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsecond_p WL middle VDDR VDDR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends column_word_line_driver
