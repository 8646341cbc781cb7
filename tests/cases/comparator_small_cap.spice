* pumrect_comparator with a feedback capacitor below the kit's smallest cmim, which the generator must refuse
* Each finger of the layout is its own instance, so the narrow-width effect of the fingers is simulated.

.subckt pumrect_comparator NVC VOUT VB NBIAS READY OUT VSS
* branch sinks, three fingers of 1 um each from the bias generator's diode, and the starved pull-down limit
XMNR1 G NBIAS VSS VSS sg13_hv_nmos w=1u l=10u ng=1
XMNR2 G NBIAS VSS VSS sg13_hv_nmos w=1u l=10u ng=1
XMNR3 G NBIAS VSS VSS sg13_hv_nmos w=1u l=10u ng=1
XMNI1 X NBIAS VSS VSS sg13_hv_nmos w=1u l=10u ng=1
XMNI2 X NBIAS VSS VSS sg13_hv_nmos w=1u l=10u ng=1
XMNI3 X NBIAS VSS VSS sg13_hv_nmos w=1u l=10u ng=1
XMNL B NBIAS VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1

* common-gate pair, reference diode at VOUT and input at NVC; the input's longer channel gives
* part of the early offset from a threshold difference, which falls with temperature, to offset
* the part from the width ratio, which rises
XMPR1 G G VOUT VB sg13_hv_pmos w=3u l=1.5u ng=1
XMPR2 G G VOUT VB sg13_hv_pmos w=3u l=1.5u ng=1
XMPI1 X G SI VB sg13_hv_pmos w=3.7u l=2u ng=1
XMPI2 X G SI VB sg13_hv_pmos w=3.7u l=2u ng=1

* hysteresis: XMPD is switched into the input's source while the output is high
XMPH SI OUT NVC VB sg13_hv_pmos w=2u l=0.5u ng=1
XMPD SI G NVC VB sg13_hv_pmos w=1u l=6u ng=1

* current-starved inverter, held high by XMPU until the bias is ready
XMPL1 A G VOUT VB sg13_hv_pmos w=6u l=1.5u ng=1
XMPL2 A G VOUT VB sg13_hv_pmos w=6u l=1.5u ng=1
XMPS Y X A VB sg13_hv_pmos w=1u l=0.5u ng=1
XMNS Y X B VSS sg13_hv_nmos w=0.3u l=0.5u ng=1
XMPU Y READY VOUT VB sg13_hv_pmos w=0.3u l=2u ng=1

* output buffer
XMP1 YB Y VOUT VB sg13_hv_pmos w=1u l=0.5u ng=1
XMN1 YB Y VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMP2 OUT YB VOUT VB sg13_hv_pmos w=1u l=0.5u ng=1
XMN2 OUT YB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1

* OUT kicks Y past the buffer's threshold, against the Miller charge of the first inverter, which
* otherwise let the buffer ring while the starved inverter was slow to leave its threshold
XCF Y OUT cap_cmim w=1u l=1u
.ends
