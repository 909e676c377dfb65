.subckt rdp_dac8_driver_bias IDRV VBD VDD VSS

* pmos mirror, a quarter of IDRV
XPD IDRV IDRV VDD VDD sg13_hv_pmos w=10u l=1u ng=1 m=4
XPO VBD IDRV VDD VDD sg13_hv_pmos w=10u l=1u ng=1 m=1

* tail reference
XND VBD VBD VSS VSS sg13_lv_nmos w=3u l=5u ng=1 m=1
.ends rdp_dac8_driver_bias
