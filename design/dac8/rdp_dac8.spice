.subckt rdp_dac8 D7 D6 D5 D4 D3 D2 D1 D0 IREF OUTP OUTN VDD VDDD VSS

* decoder on VDDD
Xdecoder D0 D1 D2 D3 D4 D5 D6 D7 OFF_T01 OFF_T02 OFF_T03 OFF_T04 OFF_T05 OFF_T06 OFF_T07 OFF_T08 OFF_T09 OFF_T10 OFF_T11 OFF_T12 OFF_T13 OFF_T14 OFF_T15 OFF_B3 OFF_B2 OFF_B1 OFF_B0 VDDD VSS rdp_dac8_decoder

* switch drivers and their bias from IDRV
Xdriver_bias IDRV VBD VDD VSS rdp_dac8_driver_bias
Xdriver_T01 OFF_T01 BP_T01 BN_T01 VBD VDD VDDD VSS rdp_dac8_driver
Xdriver_T02 OFF_T02 BP_T02 BN_T02 VBD VDD VDDD VSS rdp_dac8_driver
Xdriver_T03 OFF_T03 BP_T03 BN_T03 VBD VDD VDDD VSS rdp_dac8_driver
Xdriver_T04 OFF_T04 BP_T04 BN_T04 VBD VDD VDDD VSS rdp_dac8_driver
Xdriver_T05 OFF_T05 BP_T05 BN_T05 VBD VDD VDDD VSS rdp_dac8_driver
Xdriver_T06 OFF_T06 BP_T06 BN_T06 VBD VDD VDDD VSS rdp_dac8_driver
Xdriver_T07 OFF_T07 BP_T07 BN_T07 VBD VDD VDDD VSS rdp_dac8_driver
Xdriver_T08 OFF_T08 BP_T08 BN_T08 VBD VDD VDDD VSS rdp_dac8_driver
Xdriver_T09 OFF_T09 BP_T09 BN_T09 VBD VDD VDDD VSS rdp_dac8_driver
Xdriver_T10 OFF_T10 BP_T10 BN_T10 VBD VDD VDDD VSS rdp_dac8_driver
Xdriver_T11 OFF_T11 BP_T11 BN_T11 VBD VDD VDDD VSS rdp_dac8_driver
Xdriver_T12 OFF_T12 BP_T12 BN_T12 VBD VDD VDDD VSS rdp_dac8_driver
Xdriver_T13 OFF_T13 BP_T13 BN_T13 VBD VDD VDDD VSS rdp_dac8_driver
Xdriver_T14 OFF_T14 BP_T14 BN_T14 VBD VDD VDDD VSS rdp_dac8_driver
Xdriver_T15 OFF_T15 BP_T15 BN_T15 VBD VDD VDDD VSS rdp_dac8_driver
Xdriver_B3 OFF_B3 BP_B3 BN_B3 VBD VDD VDDD VSS rdp_dac8_driver
Xdriver_B2 OFF_B2 BP_B2 BN_B2 VBD VDD VDDD VSS rdp_dac8_driver
Xdriver_B1 OFF_B1 BP_B1 BN_B1 VBD VDD VDDD VSS rdp_dac8_driver
Xdriver_B0 OFF_B0 BP_B0 BN_B0 VBD VDD VDDD VSS rdp_dac8_driver

* analog core
Xcore BP_T01 BN_T01 BP_T02 BN_T02 BP_T03 BN_T03 BP_T04 BN_T04 BP_T05 BN_T05 BP_T06 BN_T06 BP_T07 BN_T07 BP_T08 BN_T08 BP_T09 BN_T09 BP_T10 BN_T10 BP_T11 BN_T11 BP_T12 BN_T12 BP_T13 BN_T13 BP_T14 BN_T14 BP_T15 BN_T15 BP_B3 BN_B3 BP_B2 BN_B2 BP_B1 BN_B1 BP_B0 BN_B0 OUTP OUTN IREF IDRV VDD VSS rdp_dac8_core
.ends rdp_dac8
