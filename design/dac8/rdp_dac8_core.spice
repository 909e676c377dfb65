.subckt rdp_dac8_core BP_T01 BN_T01 BP_T02 BN_T02 BP_T03 BN_T03 BP_T04 BN_T04 BP_T05 BN_T05 BP_T06 BN_T06 BP_T07 BN_T07 BP_T08 BN_T08 BP_T09 BN_T09 BP_T10 BN_T10 BP_T11 BN_T11 BP_T12 BN_T12 BP_T13 BN_T13 BP_T14 BN_T14 BP_T15 BN_T15 BP_B3 BN_B3 BP_B2 BN_B2 BP_B1 BN_B1 BP_B0 BN_B0 OUTP OUTN IREF IDRV VDD VSS

* thermometer switching order of the array, first to last, for the decoder
* T02 T01 T07 T09 T08 T04 T06 T13 T03 T11 T10 T14 T15 T12 T05

* unit sources
Xarray D_T01 D_T02 D_T03 D_T04 D_T05 D_T06 D_T07 D_T08 D_T09 D_T10 D_T11 D_T12 D_T13 D_T14 D_T15 D_B3 D_B2 D_B1 D_B0 VB VSS rdp_unit_array_15x17

* bias mirror, IN is the cascode gate bias
Xbias IREF VB IDRV VSS rdp_dac_bias

* segment cascodes at the mirror reference cascode's 1.96 uA a finger
XC_T01 E_T01 IREF D_T01 VSS sg13_hv_nmos w=2u l=1u ng=1 m=32
XC_T02 E_T02 IREF D_T02 VSS sg13_hv_nmos w=2u l=1u ng=1 m=32
XC_T03 E_T03 IREF D_T03 VSS sg13_hv_nmos w=2u l=1u ng=1 m=32
XC_T04 E_T04 IREF D_T04 VSS sg13_hv_nmos w=2u l=1u ng=1 m=32
XC_T05 E_T05 IREF D_T05 VSS sg13_hv_nmos w=2u l=1u ng=1 m=32
XC_T06 E_T06 IREF D_T06 VSS sg13_hv_nmos w=2u l=1u ng=1 m=32
XC_T07 E_T07 IREF D_T07 VSS sg13_hv_nmos w=2u l=1u ng=1 m=32
XC_T08 E_T08 IREF D_T08 VSS sg13_hv_nmos w=2u l=1u ng=1 m=32
XC_T09 E_T09 IREF D_T09 VSS sg13_hv_nmos w=2u l=1u ng=1 m=32
XC_T10 E_T10 IREF D_T10 VSS sg13_hv_nmos w=2u l=1u ng=1 m=32
XC_T11 E_T11 IREF D_T11 VSS sg13_hv_nmos w=2u l=1u ng=1 m=32
XC_T12 E_T12 IREF D_T12 VSS sg13_hv_nmos w=2u l=1u ng=1 m=32
XC_T13 E_T13 IREF D_T13 VSS sg13_hv_nmos w=2u l=1u ng=1 m=32
XC_T14 E_T14 IREF D_T14 VSS sg13_hv_nmos w=2u l=1u ng=1 m=32
XC_T15 E_T15 IREF D_T15 VSS sg13_hv_nmos w=2u l=1u ng=1 m=32
XC_B3 E_B3 IREF D_B3 VSS sg13_hv_nmos w=2u l=1u ng=1 m=16
XC_B2 E_B2 IREF D_B2 VSS sg13_hv_nmos w=2u l=1u ng=1 m=8
XC_B1 E_B1 IREF D_B1 VSS sg13_hv_nmos w=2u l=1u ng=1 m=4
XC_B0 E_B0 IREF D_B0 VSS sg13_hv_nmos w=2u l=1u ng=1 m=2

* switch pairs
* One device a side carries at most one segment's 62.7 uA, about the 50 uA a
* device at which the pair cells steer within 0.1 %, so more devices would only
* add collector capacitance to the outputs.
XQP_T01 OUTP BP_T01 E_T01 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQN_T01 OUTN BN_T01 E_T01 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQP_T02 OUTP BP_T02 E_T02 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQN_T02 OUTN BN_T02 E_T02 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQP_T03 OUTP BP_T03 E_T03 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQN_T03 OUTN BN_T03 E_T03 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQP_T04 OUTP BP_T04 E_T04 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQN_T04 OUTN BN_T04 E_T04 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQP_T05 OUTP BP_T05 E_T05 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQN_T05 OUTN BN_T05 E_T05 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQP_T06 OUTP BP_T06 E_T06 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQN_T06 OUTN BN_T06 E_T06 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQP_T07 OUTP BP_T07 E_T07 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQN_T07 OUTN BN_T07 E_T07 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQP_T08 OUTP BP_T08 E_T08 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQN_T08 OUTN BN_T08 E_T08 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQP_T09 OUTP BP_T09 E_T09 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQN_T09 OUTN BN_T09 E_T09 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQP_T10 OUTP BP_T10 E_T10 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQN_T10 OUTN BN_T10 E_T10 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQP_T11 OUTP BP_T11 E_T11 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQN_T11 OUTN BN_T11 E_T11 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQP_T12 OUTP BP_T12 E_T12 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQN_T12 OUTN BN_T12 E_T12 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQP_T13 OUTP BP_T13 E_T13 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQN_T13 OUTN BN_T13 E_T13 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQP_T14 OUTP BP_T14 E_T14 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQN_T14 OUTN BN_T14 E_T14 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQP_T15 OUTP BP_T15 E_T15 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQN_T15 OUTN BN_T15 E_T15 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQP_B3 OUTP BP_B3 E_B3 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQN_B3 OUTN BN_B3 E_B3 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQP_B2 OUTP BP_B2 E_B2 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQN_B2 OUTN BN_B2 E_B2 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQP_B1 OUTP BP_B1 E_B1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQN_B1 OUTN BN_B1 E_B1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQP_B0 OUTP BP_B0 E_B0 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQN_B0 OUTN BN_B0 E_B0 VSS npn13G2 Nx=1 le=0.9u we=0.07u

* loads
Xload VDD OUTP VDD OUTN VSS rdp_dac_load
.ends rdp_dac8_core
