* input buffer
.subckt rdp_dec_buffer A Y VDDD VSS
XMN1 X A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP1 X A VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN2 Y X VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 m=1
XMP2 Y X VDDD VDDD sg13_lv_pmos w=6u l=0.13u ng=2 m=1
.ends rdp_dec_buffer

* thermometer gates on the buffered D7, D6, D5 and D4 as A, B, C and D
* The input that changes at the line's own step sits next to Y in each stack,
* so that the inner nodes below it are already at the rail when it switches.
* line 1, Y = not (A + B + C + D)
.subckt rdp_dec_line01 A B C D Y VDDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
XMN2 Y B VSS VSS sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
XMN3 Y C VSS VSS sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
XMN4 Y D VSS VSS sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1
XMP1 Y D T1 VDDD sg13_lv_pmos w=7.08u l=0.13u ng=1 m=1
XMP2 T1 C T2 VDDD sg13_lv_pmos w=7.08u l=0.13u ng=1 m=1
XMP3 T2 B T3 VDDD sg13_lv_pmos w=7.08u l=0.13u ng=1 m=1
XMP4 T3 A VDDD VDDD sg13_lv_pmos w=7.08u l=0.13u ng=1 m=1
.ends rdp_dec_line01

* line 2, Y = not (A + B + C)
.subckt rdp_dec_line02 A B C Y VDDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMN2 Y B VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMN3 Y C VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMP1 Y C T1 VDDD sg13_lv_pmos w=3.68u l=0.13u ng=1 m=1
XMP2 T1 B T2 VDDD sg13_lv_pmos w=3.68u l=0.13u ng=1 m=1
XMP3 T2 A VDDD VDDD sg13_lv_pmos w=3.68u l=0.13u ng=1 m=1
.ends rdp_dec_line02

* line 3, Y = not (A + B + C D)
.subckt rdp_dec_line03 A B C D Y VDDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.91u l=0.13u ng=1 m=1
XMN2 Y B VSS VSS sg13_lv_nmos w=0.91u l=0.13u ng=1 m=1
XMN3 Y D S1 VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1
XMN4 S1 C VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1
XMP1 Y D T1 VDDD sg13_lv_pmos w=6.03u l=0.13u ng=1 m=1
XMP2 Y C T1 VDDD sg13_lv_pmos w=6.03u l=0.13u ng=1 m=1
XMP3 T1 B T2 VDDD sg13_lv_pmos w=6.03u l=0.13u ng=1 m=1
XMP4 T2 A VDDD VDDD sg13_lv_pmos w=6.03u l=0.13u ng=1 m=1
.ends rdp_dec_line03

* line 4, Y = not (A + B)
.subckt rdp_dec_line04 A B Y VDDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1 m=1
XMN2 Y B VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1 m=1
XMP1 Y B T1 VDDD sg13_lv_pmos w=1.96u l=0.13u ng=1 m=1
XMP2 T1 A VDDD VDDD sg13_lv_pmos w=1.96u l=0.13u ng=1 m=1
.ends rdp_dec_line04

* line 5, Y = not (A + B (C + D))
.subckt rdp_dec_line05 A B C D Y VDDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XMN2 Y D S1 VSS sg13_lv_nmos w=1.41u l=0.13u ng=1 m=1
XMN3 Y C S1 VSS sg13_lv_nmos w=1.41u l=0.13u ng=1 m=1
XMN4 S1 B VSS VSS sg13_lv_nmos w=1.41u l=0.13u ng=1 m=1
XMP1 Y B T1 VDDD sg13_lv_pmos w=2.43u l=0.13u ng=1 m=1
XMP2 Y D T2 VDDD sg13_lv_pmos w=4.85u l=0.13u ng=1 m=1
XMP3 T2 C T1 VDDD sg13_lv_pmos w=4.85u l=0.13u ng=1 m=1
XMP4 T1 A VDDD VDDD sg13_lv_pmos w=4.85u l=0.13u ng=1 m=1
.ends rdp_dec_line05

* line 6, Y = not (A + B C)
.subckt rdp_dec_line06 A B C Y VDDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.53u l=0.13u ng=1 m=1
XMN2 Y C S1 VSS sg13_lv_nmos w=1.06u l=0.13u ng=1 m=1
XMN3 S1 B VSS VSS sg13_lv_nmos w=1.06u l=0.13u ng=1 m=1
XMP1 Y C T1 VDDD sg13_lv_pmos w=2.23u l=0.13u ng=1 m=1
XMP2 Y B T1 VDDD sg13_lv_pmos w=2.23u l=0.13u ng=1 m=1
XMP3 T1 A VDDD VDDD sg13_lv_pmos w=2.23u l=0.13u ng=1 m=1
.ends rdp_dec_line06

* line 7, Y = not (A + B C D)
.subckt rdp_dec_line07 A B C D Y VDDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.61u l=0.13u ng=1 m=1
XMN2 Y D S1 VSS sg13_lv_nmos w=1.84u l=0.13u ng=1 m=1
XMN3 S1 C S2 VSS sg13_lv_nmos w=1.84u l=0.13u ng=1 m=1
XMN4 S2 B VSS VSS sg13_lv_nmos w=1.84u l=0.13u ng=1 m=1
XMP1 Y D T1 VDDD sg13_lv_pmos w=3.08u l=0.13u ng=1 m=1
XMP2 Y C T1 VDDD sg13_lv_pmos w=3.08u l=0.13u ng=1 m=1
XMP3 Y B T1 VDDD sg13_lv_pmos w=3.08u l=0.13u ng=1 m=1
XMP4 T1 A VDDD VDDD sg13_lv_pmos w=3.08u l=0.13u ng=1 m=1
.ends rdp_dec_line07

* line 8, Y = not (A)
.subckt rdp_dec_line08 A Y VDDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMP1 Y A VDDD VDDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
.ends rdp_dec_line08

* line 9, Y = not (A (B + C + D))
.subckt rdp_dec_line09 A B C D Y VDDD VSS
XMN1 Y D S1 VSS sg13_lv_nmos w=1.31u l=0.13u ng=1 m=1
XMN2 Y C S1 VSS sg13_lv_nmos w=1.31u l=0.13u ng=1 m=1
XMN3 Y B S1 VSS sg13_lv_nmos w=1.31u l=0.13u ng=1 m=1
XMN4 S1 A VSS VSS sg13_lv_nmos w=1.31u l=0.13u ng=1 m=1
XMP1 Y A VDDD VDDD sg13_lv_pmos w=1.52u l=0.13u ng=1 m=1
XMP2 Y D T1 VDDD sg13_lv_pmos w=4.56u l=0.13u ng=1 m=1
XMP3 T1 C T2 VDDD sg13_lv_pmos w=4.56u l=0.13u ng=1 m=1
XMP4 T2 B VDDD VDDD sg13_lv_pmos w=4.56u l=0.13u ng=1 m=1
.ends rdp_dec_line09

* line 10, Y = not (A (B + C))
.subckt rdp_dec_line10 A B C Y VDDD VSS
XMN1 Y C S1 VSS sg13_lv_nmos w=0.95u l=0.13u ng=1 m=1
XMN2 Y B S1 VSS sg13_lv_nmos w=0.95u l=0.13u ng=1 m=1
XMN3 S1 A VSS VSS sg13_lv_nmos w=0.95u l=0.13u ng=1 m=1
XMP1 Y A VDDD VDDD sg13_lv_pmos w=1.03u l=0.13u ng=1 m=1
XMP2 Y C T1 VDDD sg13_lv_pmos w=2.07u l=0.13u ng=1 m=1
XMP3 T1 B VDDD VDDD sg13_lv_pmos w=2.07u l=0.13u ng=1 m=1
.ends rdp_dec_line10

* line 11, Y = not (A (B + C D))
.subckt rdp_dec_line11 A B C D Y VDDD VSS
XMN1 Y B S1 VSS sg13_lv_nmos w=0.82u l=0.13u ng=1 m=1
XMN2 Y D S2 VSS sg13_lv_nmos w=1.62u l=0.13u ng=1 m=1
XMN3 S2 C S1 VSS sg13_lv_nmos w=1.62u l=0.13u ng=1 m=1
XMN4 S1 A VSS VSS sg13_lv_nmos w=1.62u l=0.13u ng=1 m=1
XMP1 Y A VDDD VDDD sg13_lv_pmos w=1.31u l=0.13u ng=1 m=1
XMP2 Y D T1 VDDD sg13_lv_pmos w=2.63u l=0.13u ng=1 m=1
XMP3 Y C T1 VDDD sg13_lv_pmos w=2.63u l=0.13u ng=1 m=1
XMP4 T1 B VDDD VDDD sg13_lv_pmos w=2.63u l=0.13u ng=1 m=1
.ends rdp_dec_line11

* line 12, Y = not (A B)
.subckt rdp_dec_line12 A B Y VDDD VSS
XMN1 Y B S1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMN2 S1 A VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMP1 Y A VDDD VDDD sg13_lv_pmos w=0.83u l=0.13u ng=1 m=1
XMP2 Y B VDDD VDDD sg13_lv_pmos w=0.83u l=0.13u ng=1 m=1
.ends rdp_dec_line12

* line 13, Y = not (A B (C + D))
.subckt rdp_dec_line13 A B C D Y VDDD VSS
XMN1 Y D S1 VSS sg13_lv_nmos w=1.54u l=0.13u ng=1 m=1
XMN2 Y C S1 VSS sg13_lv_nmos w=1.54u l=0.13u ng=1 m=1
XMN3 S1 B S2 VSS sg13_lv_nmos w=1.54u l=0.13u ng=1 m=1
XMN4 S2 A VSS VSS sg13_lv_nmos w=1.54u l=0.13u ng=1 m=1
XMP1 Y A VDDD VDDD sg13_lv_pmos w=1.23u l=0.13u ng=1 m=1
XMP2 Y B VDDD VDDD sg13_lv_pmos w=1.23u l=0.13u ng=1 m=1
XMP3 Y D T1 VDDD sg13_lv_pmos w=2.45u l=0.13u ng=1 m=1
XMP4 T1 C VDDD VDDD sg13_lv_pmos w=2.45u l=0.13u ng=1 m=1
.ends rdp_dec_line13

* line 14, Y = not (A B C)
.subckt rdp_dec_line14 A B C Y VDDD VSS
XMN1 Y C S1 VSS sg13_lv_nmos w=1.07u l=0.13u ng=1 m=1
XMN2 S1 B S2 VSS sg13_lv_nmos w=1.07u l=0.13u ng=1 m=1
XMN3 S2 A VSS VSS sg13_lv_nmos w=1.07u l=0.13u ng=1 m=1
XMP1 Y A VDDD VDDD sg13_lv_pmos w=0.87u l=0.13u ng=1 m=1
XMP2 Y B VDDD VDDD sg13_lv_pmos w=0.87u l=0.13u ng=1 m=1
XMP3 Y C VDDD VDDD sg13_lv_pmos w=0.87u l=0.13u ng=1 m=1
.ends rdp_dec_line14

* line 15, Y = not (A B C D)
.subckt rdp_dec_line15 A B C D Y VDDD VSS
XMN1 Y D S1 VSS sg13_lv_nmos w=1.53u l=0.13u ng=1 m=1
XMN2 S1 C S2 VSS sg13_lv_nmos w=1.53u l=0.13u ng=1 m=1
XMN3 S2 B S3 VSS sg13_lv_nmos w=1.53u l=0.13u ng=1 m=1
XMN4 S3 A VSS VSS sg13_lv_nmos w=1.53u l=0.13u ng=1 m=1
XMP1 Y A VDDD VDDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMP2 Y B VDDD VDDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMP3 Y C VDDD VDDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMP4 Y D VDDD VDDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends rdp_dec_line15

* binary bit, in the place of a thermometer gate
.subckt rdp_dec_inv A Y VDDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
XMP Y A VDDD VDDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
.ends rdp_dec_inv

* line driver, one a segment
* The first inverter is the size of the single output inverter that the line
* gates were trimmed against, so the second carries the route alone.
.subckt rdp_dec_out N OFF VDDD VSS
XMN1 X N VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMP1 X N VDDD VDDD sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
XMN2 OFF X VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP2 OFF X VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
.ends rdp_dec_out

.subckt rdp_dac8_decoder D0 D1 D2 D3 D4 D5 D6 D7 OFF_T01 OFF_T02 OFF_T03 OFF_T04 OFF_T05 OFF_T06 OFF_T07 OFF_T08 OFF_T09 OFF_T10 OFF_T11 OFF_T12 OFF_T13 OFF_T14 OFF_T15 OFF_B3 OFF_B2 OFF_B1 OFF_B0 VDDD VSS

* input buffers
Xbuffer0 D0 DB0 VDDD VSS rdp_dec_buffer
Xbuffer1 D1 DB1 VDDD VSS rdp_dec_buffer
Xbuffer2 D2 DB2 VDDD VSS rdp_dec_buffer
Xbuffer3 D3 DB3 VDDD VSS rdp_dec_buffer
Xbuffer4 D4 DB4 VDDD VSS rdp_dec_buffer
Xbuffer5 D5 DB5 VDDD VSS rdp_dec_buffer
Xbuffer6 D6 DB6 VDDD VSS rdp_dec_buffer
Xbuffer7 D7 DB7 VDDD VSS rdp_dec_buffer

* thermometer lines, N low when the MSB value is at least the line number
Xline01 DB7 DB6 DB5 DB4 N01 VDDD VSS rdp_dec_line01
Xline02 DB7 DB6 DB5 N02 VDDD VSS rdp_dec_line02
Xline03 DB7 DB6 DB5 DB4 N03 VDDD VSS rdp_dec_line03
Xline04 DB7 DB6 N04 VDDD VSS rdp_dec_line04
Xline05 DB7 DB6 DB5 DB4 N05 VDDD VSS rdp_dec_line05
Xline06 DB7 DB6 DB5 N06 VDDD VSS rdp_dec_line06
Xline07 DB7 DB6 DB5 DB4 N07 VDDD VSS rdp_dec_line07
Xline08 DB7 N08 VDDD VSS rdp_dec_line08
Xline09 DB7 DB6 DB5 DB4 N09 VDDD VSS rdp_dec_line09
Xline10 DB7 DB6 DB5 N10 VDDD VSS rdp_dec_line10
Xline11 DB7 DB6 DB5 DB4 N11 VDDD VSS rdp_dec_line11
Xline12 DB7 DB6 N12 VDDD VSS rdp_dec_line12
Xline13 DB7 DB6 DB5 DB4 N13 VDDD VSS rdp_dec_line13
Xline14 DB7 DB6 DB5 N14 VDDD VSS rdp_dec_line14
Xline15 DB7 DB6 DB5 DB4 N15 VDDD VSS rdp_dec_line15

* binary bits
Xbit3 DB3 NB3 VDDD VSS rdp_dec_inv
Xbit2 DB2 NB2 VDDD VSS rdp_dec_inv
Xbit1 DB1 NB1 VDDD VSS rdp_dec_inv
Xbit0 DB0 NB0 VDDD VSS rdp_dec_inv

* load trim
* Each buffer drives the gate width of the most loaded one, D5's, so that
* all eight bits reach their gates at the same time.
XMLN0 VSS DB0 VSS VSS sg13_lv_nmos w=18.49u l=0.13u ng=6 m=1
XMLP0 VDDD DB0 VDDD VDDD sg13_lv_pmos w=36.98u l=0.13u ng=12 m=1
XMLN1 VSS DB1 VSS VSS sg13_lv_nmos w=18.49u l=0.13u ng=6 m=1
XMLP1 VDDD DB1 VDDD VDDD sg13_lv_pmos w=36.98u l=0.13u ng=12 m=1
XMLN2 VSS DB2 VSS VSS sg13_lv_nmos w=18.49u l=0.13u ng=6 m=1
XMLP2 VDDD DB2 VDDD VDDD sg13_lv_pmos w=36.98u l=0.13u ng=12 m=1
XMLN3 VSS DB3 VSS VSS sg13_lv_nmos w=18.49u l=0.13u ng=6 m=1
XMLP3 VDDD DB3 VDDD VDDD sg13_lv_pmos w=36.98u l=0.13u ng=12 m=1
XMLN4 VSS DB4 VSS VSS sg13_lv_nmos w=4.22u l=0.13u ng=1 m=1
XMLP4 VDDD DB4 VDDD VDDD sg13_lv_pmos w=8.44u l=0.13u ng=3 m=1
XMLN6 VSS DB6 VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
XMLP6 VDDD DB6 VDDD VDDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMLN7 VSS DB7 VSS VSS sg13_lv_nmos w=1.43u l=0.13u ng=1 m=1
XMLP7 VDDD DB7 VDDD VDDD sg13_lv_pmos w=2.87u l=0.13u ng=1 m=1

* line drivers in the array's switching order
Xout_T02 N01 OFF_T02 VDDD VSS rdp_dec_out
Xout_T01 N02 OFF_T01 VDDD VSS rdp_dec_out
Xout_T07 N03 OFF_T07 VDDD VSS rdp_dec_out
Xout_T09 N04 OFF_T09 VDDD VSS rdp_dec_out
Xout_T08 N05 OFF_T08 VDDD VSS rdp_dec_out
Xout_T04 N06 OFF_T04 VDDD VSS rdp_dec_out
Xout_T06 N07 OFF_T06 VDDD VSS rdp_dec_out
Xout_T13 N08 OFF_T13 VDDD VSS rdp_dec_out
Xout_T03 N09 OFF_T03 VDDD VSS rdp_dec_out
Xout_T11 N10 OFF_T11 VDDD VSS rdp_dec_out
Xout_T10 N11 OFF_T10 VDDD VSS rdp_dec_out
Xout_T14 N12 OFF_T14 VDDD VSS rdp_dec_out
Xout_T15 N13 OFF_T15 VDDD VSS rdp_dec_out
Xout_T12 N14 OFF_T12 VDDD VSS rdp_dec_out
Xout_T05 N15 OFF_T05 VDDD VSS rdp_dec_out
Xout_B3 NB3 OFF_B3 VDDD VSS rdp_dec_out
Xout_B2 NB2 OFF_B2 VDDD VSS rdp_dec_out
Xout_B1 NB1 OFF_B1 VDDD VSS rdp_dec_out
Xout_B0 NB0 OFF_B0 VDDD VSS rdp_dec_out
.ends rdp_dac8_decoder
