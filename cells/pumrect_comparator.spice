* pumrect_comparator: common-gate comparator with turn-off hysteresis and a start-up hold
* Each finger of the layout is its own instance, so the narrow-width effect of the fingers is simulated.

.subckt pumrect_comparator NVC VOUT VB NBIAS READY OUT VSS
* branch sinks, each two stacks of two 3 um / 10 um devices in series, three times the bias generator's
* diode in W/L and four times the gate area of three 1 um / 10 um fingers, which halves their share of the
* random offset; and the starved pull-down limit
XMNR1A NR1 NBIAS VSS VSS sg13_hv_nmos w=3u l=10u ng=1
XMNR1B G NBIAS NR1 VSS sg13_hv_nmos w=3u l=10u ng=1
XMNR2A NR2 NBIAS VSS VSS sg13_hv_nmos w=3u l=10u ng=1
XMNR2B G NBIAS NR2 VSS sg13_hv_nmos w=3u l=10u ng=1
XMNI1A NI1 NBIAS VSS VSS sg13_hv_nmos w=3u l=10u ng=1
XMNI1B X NBIAS NI1 VSS sg13_hv_nmos w=3u l=10u ng=1
XMNI2A NI2 NBIAS VSS VSS sg13_hv_nmos w=3u l=10u ng=1
XMNI2B X NBIAS NI2 VSS sg13_hv_nmos w=3u l=10u ng=1
XMNL B NBIAS VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1

* common-gate pair of four fingers a device, reference diode at VOUT and input at NVC; the input's
* longer channel gives part of the early offset from a threshold difference, which falls with
* temperature, to offset the part from the width ratio, which rises
XMPR1 G G VOUT VB sg13_hv_pmos w=3u l=1.5u ng=1
XMPR2 G G VOUT VB sg13_hv_pmos w=3u l=1.5u ng=1
XMPR3 G G VOUT VB sg13_hv_pmos w=3u l=1.5u ng=1
XMPR4 G G VOUT VB sg13_hv_pmos w=3u l=1.5u ng=1
XMPI1 X G SI VB sg13_hv_pmos w=4.52u l=2.4u ng=1
XMPI2 X G SI VB sg13_hv_pmos w=4.52u l=2.4u ng=1
XMPI3 X G SI VB sg13_hv_pmos w=4.52u l=2.4u ng=1
XMPI4 X G SI VB sg13_hv_pmos w=4.52u l=2.4u ng=1

* hysteresis: XMPD is switched into the input's source while the output is high
XMPH SI OUT NVC VB sg13_hv_pmos w=2u l=0.5u ng=1
XMPD SI G NVC VB sg13_hv_pmos w=1u l=6u ng=1

* Current-starved inverter, held high by XMPU until the bias is ready. Its pull-up limit XMPL is
* twice the reference diode XMPR wide. It carries current only while Y moves, and the wider limit cuts the
* lag on a slow turn-off ramp.
XMPL1 A G VOUT VB sg13_hv_pmos w=6u l=1.5u ng=1
XMPL2 A G VOUT VB sg13_hv_pmos w=6u l=1.5u ng=1
XMPL3 A G VOUT VB sg13_hv_pmos w=6u l=1.5u ng=1
XMPL4 A G VOUT VB sg13_hv_pmos w=6u l=1.5u ng=1
XMPS Y X A VB sg13_hv_pmos w=1u l=0.5u ng=1
XMNS Y X B VSS sg13_hv_nmos w=0.3u l=0.5u ng=1
* Turn-on boost: while OUT is high (switch off), XMNO adds XMNL2, three times XMNL, to the starved
* pull-down, so Y falls faster once X rises at turn-on. While the switch is on, OUT is low and XMNL alone
* limits the pull-down, so the turn-off trip point stays where XMNL puts it. Neither carries current in
* either resting state, because X is low while OUT is high.
XMNO B OUT BB VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMNL2 BB NBIAS VSS VSS sg13_hv_nmos w=1.5u l=10u ng=1
XMPU Y READY VOUT VB sg13_hv_pmos w=0.3u l=2u ng=1

* output buffer
XMP1 YB Y VOUT VB sg13_hv_pmos w=1u l=0.5u ng=1
XMN1 YB Y VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMP2 OUT YB VOUT VB sg13_hv_pmos w=1u l=0.5u ng=1
XMN2 OUT YB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1

* OUT kicks Y past the buffer's threshold, against the Miller charge of the first inverter, which
* otherwise let the buffer ring while the starved inverter was slow to leave its threshold
XCF Y OUT cap_cmim w=1.8u l=1.8u
.ends
