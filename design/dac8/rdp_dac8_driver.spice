.subckt rdp_dac8_driver ON OFF BP BN VBD VDD VSS

* steering pair, ON pulls BP down
XSP BP ON TAIL VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XSN BN OFF TAIL VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1

* tail
XT TAIL VBD VSS VSS sg13_lv_nmos w=3u l=5u ng=1 m=2

* loads
XRC VDD COMMON VSS rppd w=0.5u l=34.3u b=0 m=1
XRP COMMON BP VSS rppd w=0.5u l=34.8u b=0 m=1
XRN COMMON BN VSS rppd w=0.5u l=34.8u b=0 m=1
.ends rdp_dac8_driver
