.subckt rdp_dac8_driver OFF BP BN VBD VDD VDDD VSS

* complement of the line
* The transmission gate delays OFF by about the inverter's delay, so that
* both gate inverters switch together.
XLN ON OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLP ON OFF VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XTGN OFF VDDD OFFD VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XTGP OFF VSS OFFD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1

* matched gate inverters
XGPN GP OFFD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XGPP GP OFFD VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XGNN GN ON VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XGNP GN ON VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1

* steering pair, GP pulls BP down
XSP BP GP TAIL VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XSN BN GN TAIL VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1

* neutralisation
* Drain and source are both on the base, so each device adds two gate
* overlaps of half the pair's width, the pair device's own gate-drain
* capacitance, from the opposite gate.
XNP BN GP BN VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XNN BP GN BP VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* tail
XT TAIL VBD VSS VSS sg13_lv_nmos w=3u l=5u ng=1 m=2

* loads
XRC VDD COMMON VSS rppd w=0.5u l=34.3u b=0 m=1
XRP COMMON BP VSS rppd w=0.5u l=34.8u b=0 m=1
XRN COMMON BN VSS rppd w=0.5u l=34.8u b=0 m=1
.ends rdp_dac8_driver
