* Test-only flat rectifier in the form of an extraction with wire resistance: a near-ideal bridge, a
* switch gate set by a piecewise-linear source and currents drawn from three VOUT pieces at set times. The two reference
* devices on net G feed from pieces behind 100 and 200 ohm, and the two driver devices from one behind
* 300 ohm. Magic names diffusions in either order, and so does this file.
*
* In the rect bench's last period (1462.5 us to 1512.5 us) the gate falls from 1470 us to 1470.02 us
* and rises from 1480 us to 1480.1 us, and again 25 us later. 0.5 mA drawn from each reference piece
* in the first fall and from the driver's piece in the first rise makes dips of 50, 100 and 150 mV.
* Larger drops away from the edges (2 mA on the 100 ohm piece at 1475 us, 1 mA on the driver's piece at
* 1490 us) and in an edge before the last period (2 mA on the 200 ohm piece at 1440 us) must not count.
.model near_ideal d(is=1e-15 n=0.01)

.subckt pumrect_rectifier INP INN VOUT VSS
Xbridge INP INN VOUT VSS test_bridge
Xgate xdiode_gate VOUT VSS test_gate
X37 xdiode_xcontroller_xcomparator_g__a_1t0 xdiode_xcontroller_xcomparator_g VOUT__label0xt1 VOUT sg13_hv_pmos w=3u l=1.5u
X59 VOUT__label0xt2 xdiode_xcontroller_xcomparator_g xdiode_xcontroller_xcomparator_g__a_1t1 VOUT sg13_hv_pmos w=3u l=1.5u
X108 xdiode_gate__a_2t0 xdiode_xcontroller_outb VOUT__label0xt3 VOUT sg13_hv_pmos w=4u l=0.5u
X128 VOUT__label0xt3 xdiode_xcontroller_outb__a_3t0 xdiode_gate VOUT sg13_hv_pmos w=4u l=0.5u
Rw1 VOUT VOUT__label0xt1 100
Rw2 VOUT VOUT__label0xt2 200
Rw3 VOUT VOUT__label0xt3 300
Rw4 xdiode_xcontroller_xcomparator_g xdiode_xcontroller_xcomparator_g__a_1t0 1
Rw5 xdiode_xcontroller_xcomparator_g xdiode_xcontroller_xcomparator_g__a_1t1 1
Rw6 xdiode_gate xdiode_gate__a_2t0 1
Rw7 xdiode_xcontroller_outb xdiode_xcontroller_outb__a_3t0 1
Rg xdiode_xcontroller_xcomparator_g VSS 100Meg
Rb xdiode_xcontroller_outb VOUT 1k
Cw1 VOUT__label0xt1 VSS 1p
Cw2 VOUT__label0xt2 VSS 1p
Cw3 VOUT__label0xt3 VSS 1p
Xdraw VOUT__label0xt1 VOUT__label0xt2 VOUT__label0xt3 VSS test_draw
.ends pumrect_rectifier

.subckt test_bridge INP INN VOUT VSS
D1 INP VOUT near_ideal
D2 INN VOUT near_ideal
D3 VSS INP near_ideal
D4 VSS INN near_ideal
.ends

.subckt test_gate GATE VOUT VSS
Vshape SHAPE VSS pwl(0 1 1440u 1 1440.02u 0 1450u 0 1450.1u 1 1470u 1 1470.02u 0 1480u 0 1480.1u 1
+ 1495u 1 1495.02u 0 1505u 0 1505.1u 1)
Bgate GATE VSS v = v(VOUT) * v(SHAPE)
.ends

.subckt test_draw A B D VSS
Ia A VSS pwl(0 0 1470u 0 1470.001u 0.5m 1470.019u 0.5m 1470.02u 0 1475u 0 1475.001u 2m 1475.2u 2m 1475.201u 0)
Ib B VSS pwl(0 0 1440u 0 1440.001u 2m 1440.019u 2m 1440.02u 0 1470u 0 1470.001u 0.5m 1470.019u 0.5m 1470.02u 0)
Id D VSS pwl(0 0 1480u 0 1480.001u 0.5m 1480.099u 0.5m 1480.1u 0 1490u 0 1490.001u 1m 1490.2u 1m 1490.201u 0)
.ends
