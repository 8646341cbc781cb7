# Crossing runs

The five corners of the specification move process, temperature and passives together, and the controller's rows run at 3.3 V unless they name their supplies. A part in the field also sees the corners in between: a slow and cold or fast and hot controller running from a VOUT of only 1.4 V, resistors and capacitors that moved against the transistors, and one device type slow while the other is fast. We ran every controller bench and the rect bench at these crossings on the extracted netlists, outside CI, and the binding rows hold at every one of them. Our own ramp row did not hold at ff 125 C with the controller at 1.4 V, where the switch opened 102 ns earlier than its window allows. After the turn-off mend of the comparator (comparator page, Turn-off over mismatch) the ramp bench, the controller benches without mismatch and the nominal rect runs ran again at the crossings on commit a714c6d, and our ramp row now holds at every corner and supply (After the turn-off mend, below). The other runs on this page are of the design before the mend and were not repeated.

## After the turn-off mend

These runs are of commit a714c6d, from a checkout of it with `--out` outside it, on the extracted netlists. They repeat the ramp against supply, the controller benches without mismatch at the ten crossings and the nominal rect runs at the eight crossings at 3.3 V. The offset row's 40 samples at each crossing, the reverse_mismatch row's samples, the weaker sources, the amplitude steps and the current over mismatch were not run again, and the sections further down give them for the design before the mend.

Ramp against supply, `signoff sim signoff/crossings.toml ramp --samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_cold_bcs,ss_hot_bcs,ff_cold_wcs,ff_hot_wcs,sf_cold,sf_hot,fs_cold,fs_hot --at vdd=1.4,2.2,3.3 --at slope=2.7,5.2 -j 3`, in ns:

| Corner | 2.7 mV/us, 1.4 V | 2.2 V | 3.3 V | 5.2 mV/us, 1.4 V | 2.2 V | 3.3 V |
|---|---|---|---|---|---|---|
| tt | -774 | -635 | -615 | +8 | +108 | +128 |
| ss -40 C | -334 | -215 | -222 | +308 | +367 | +388 |
| ss 125 C | -454 | -254 | -214 | +188 | +310 | +348 |
| ff -40 C | -1274 | -1160 | -1155 | -292 | -212 | -212 |
| ff 125 C | -1414 | -1214 | -1140 | -409 | -292 | -252 |
| ss -40 C bcs | -674 | -535 | -543 | +68 | +148 | +148 |
| ss 125 C bcs | -807 | -594 | -534 | -43 | +88 | +128 |
| ff -40 C wcs | -982 | -878 | -879 | -92 | -12 | 0 |
| ff 125 C wcs | -1134 | -939 | -875 | -232 | -112 | -52 |
| sf -40 C | -954 | -852 | -844 | -92 | -12 | 0 |
| sf 125 C | -1094 | -893 | -835 | -212 | -92 | -52 |
| fs -40 C | -654 | -532 | -535 | +108 | +168 | +182 |
| fs 125 C | -774 | -562 | -514 | -12 | +113 | +148 |

Every opening lies inside the row's -1500 to +400 ns window, from -1414 ns (ff 125 C, 2.7 mV/us, 1.4 V) to +388 ns (ss -40 C, 5.2 mV/us, 3.3 V), 1802 ns of the 1900 ns. The pending row `pumrect:crossings:ramp_ff_hot_1v4` is dropped. The openings still move earlier as the supply falls, by 80 to 240 ns between 3.3 and 1.4 V, and the late edge is met by 12 ns.

The controller benches without mismatch at each crossing, `signoff sim signoff/crossings.toml iq offset hysteresis delay --samples 0 --corner C -j 3`. The offset is the nominal figure at the crossing's own supply (the offset row's samples were not run), the turn-on threshold and the delays cover 1.4, 2.2 and 3.3 V.

| Crossing | Controller current | Offset | Turn-on threshold | Delay, turn-off / turn-on edge, worst |
|---|---|---|---|---|
| ss_cold_1v4 | 212.9 nA (1.4 V) | 5.05 mV | 144.8 to 151.8 mV | 462 ns / 2184 ns |
| ff_hot_1v4 | 381.2 nA (1.4 V) | 6.50 mV | 206.6 to 211.2 mV | 252 ns / 1363 ns |
| ss_cold_bcs | 295.6 nA | 5.20 mV | 155.8 to 162.8 mV | 354 ns / 1965 ns |
| ss_hot_bcs | 401.0 nA | 4.85 mV | 233.6 to 239.6 mV | 306 ns / 1880 ns |
| ff_cold_wcs | 223.3 nA | 6.17 mV | 144.6 to 151.2 mV | 392 ns / 2209 ns |
| ff_hot_wcs | 305.6 nA | 5.65 mV | 196.0 to 200.8 mV | 312 ns / 1637 ns |
| sf_cold | 255.7 nA | 5.95 mV | 149.4 to 155.9 mV | 372 ns / 2069 ns |
| sf_hot | 348.7 nA | 5.50 mV | 209.2 to 214.4 mV | 292 ns / 1603 ns |
| fs_cold | 253.5 nA | 5.31 mV | 149.4 to 156.2 mV | 392 ns / 2110 ns |
| fs_hot | 344.5 nA | 4.88 mV | 221.2 to 226.8 mV | 332 ns / 1922 ns |
| Limit | at most 500 nA at 3.3 V | -15 to 15 mV (with mismatch) | 60 to 250 mV (ours) | at most 200 ns (stretch) |

The controller current is at most 401.0 nA (ss 125 C with bcs passives), 21 nA more than before the mend, since each branch now carries about 3.6 times the generator's current where it carried about 3 times (comparator page, Operation). The turn-on threshold rose with the larger input device and branch current, to 239.6 mV at the most, 10.4 mV under our row's 250 mV. The slowest turn-on edge is now 2209 ns (ff -40 C with wcs passives), against 3833 ns before.

The rect bench without mismatch at the eight crossings at 3.3 V, `signoff sim signoff/crossings.toml rect --samples 0 --at vin=2.5 --corner ss_cold_bcs,ss_hot_bcs,ff_cold_wcs,ff_hot_wcs,sf_cold,sf_hot,fs_cold,fs_hot -j 3`:

| Row | Limit | ss -40 C bcs | ss 125 C bcs | ff -40 C wcs | ff 125 C wcs | sf -40 C | sf 125 C | fs -40 C | fs 125 C |
|---|---|---|---|---|---|---|---|---|---|
| VCE | at least 80 % | 89.83 % | 89.66 % | 88.99 % | 89.57 % | 89.27 % | 89.62 % | 89.78 % | 89.71 % |
| PCE | at least 60 % | 95.75 % | 93.97 % | 95.77 % | 94.90 % | 95.95 % | 94.73 % | 95.78 % | 94.27 % |
| Reverse charge | at most 2 % | 0.152 % | 0.187 % | 0.153 % | 0.161 % | 0.148 % | 0.169 % | 0.148 % | 0.163 % |
| Start-up to 2.0 V | at most 500 us | 18.77 us | 18.34 us | 18.08 us | 18.25 us | 18.14 us | 18.28 us | 18.44 us | 18.29 us |
| Drift of mean VOUT | at most 2 mV | 0.004 mV | 0.008 mV | 0.012 mV | 0.006 mV | 0.023 mV | 0.017 mV | 0.004 mV | 0.017 mV |
| Closings in one half-period | at most 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

PCE rose by 0.9 to 3.5 points against the runs before the mend (Rectifier at 2.5 V), VCE stayed within 0.2 points of them, and no run stopped.

## Crossings

The corners are in `signoff/crossings.toml`, which includes the configuration of the runs outside CI (and through it `signoff/rectifier.toml` and the locked limits) and adds corners only. Those with no resistor and capacitor corner use the kit's typical passives.

| Crossing | Process | Temperature | Controller supply | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_1v4 | ss | -40 C | 1.4 V | wcs, as in the binding corner |
| ff_hot_1v4 | ff | 125 C | 1.4 V | bcs, as in the binding corner |
| ss_cold_bcs | ss | -40 C | 3.3 V | bcs |
| ss_hot_bcs | ss | 125 C | 3.3 V | bcs |
| ff_cold_wcs | ff | -40 C | 3.3 V | wcs |
| ff_hot_wcs | ff | 125 C | 3.3 V | wcs |
| sf_cold, sf_hot | sf | -40 C, 125 C | 3.3 V | typical |
| fs_cold, fs_hot | fs | -40 C, 125 C | 3.3 V | typical |

The first six are the crossings that the pumrect architecture names (Verification). We added the four mixed-process crossings because the comparator's pair and mirrors are of both device types.

The rect deck has no supply of its own (the controller runs from VOUT), so at 2.5 V the two crossings at 1.4 V are the binding corners ss -40 C and ff 125 C. `signoff sim` refuses the rect bench at a corner that sets another supply, because the deck never uses {vdd}, so those runs name ss_cold and ff_hot. The controller reaches a VOUT of 1.4 V in the rectifier only from a weaker source, which has a section of its own below.

## Runs

All runs were on the extracted netlists, capacitance only, with the rectifier's parallel fingers merged as CI simulates it. The commits named are ed1aca9, 01d0894 and d6c55ca. Their design files, benches and rows are those of d786861, and they differ only in the corners and includes of `signoff/crossings.toml`. Each command ran from the checkout with `--out` set to a run folder of its own outside it.

| Runs | Command | Commit |
|---|---|---|
| Controller benches at each crossing C | `signoff sim signoff/crossings.toml iq offset hysteresis delay ramp --corner C -j 1` | ed1aca9 (first six), 01d0894 (sf, fs) |
| Ramp against supply | `signoff sim signoff/crossings.toml ramp --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_cold_bcs,ss_hot_bcs,ff_cold_wcs,ff_hot_wcs,sf_cold,sf_hot,fs_cold,fs_hot --at vdd=1.4,2.2,3.3 --at slope=2.7,5.2 -j 1` | 01d0894 |
| Controller current at 3.3 V | `signoff sim signoff/crossings.toml iq --corner ss_cold,ff_hot -j 1` | 01d0894 |
| Controller current over mismatch | `signoff sim signoff/crossings.toml iq --corner ss_hot_bcs,ff_hot --samples 20 --seed 34001 -j 6` | 1774621 |
| Rect, nominal | `signoff sim signoff/crossings.toml rect --samples 0 --at vin=2.5 --corner ss_cold_bcs,ss_hot_bcs,ff_cold_wcs,ff_hot_wcs -j 2`, and the same with `sf_cold,sf_hot,fs_cold,fs_hot` | ed1aca9, 01d0894 |
| Rect with the reverse_mismatch row's 10 samples | `signoff sim signoff/crossings.toml rect --corner C --at vin=2.5 -j 2` for each passive crossing, and for ss_cold, ff_hot and fs_cold | ed1aca9 (passive crossings), 01d0894 (ss_cold, ff_hot), d6c55ca (fs_cold) |
| Rect at a weaker source | `signoff sim signoff/crossings.toml rect --samples 0 --at vin=1.6 --corner ss_cold,ff_hot -j 2` | ed1aca9 |
| | the same with `--at vin=1.7,1.8,1.9,2.0 --corner ss_cold`, and with `--at vin=1.5,1.6 --corner tt,ff_hot` | 01d0894 |
| Amplitude step down to 1.55 and 1.6 V | `signoff sim signoff/outside.toml step --corner ss_cold --at low=1.55,1.6 -j 2` | 01d0894 |
| Amplitude step down to 0.8 V | `signoff sim signoff/crossings.toml step --corner ss_cold_bcs,ss_hot_bcs,ff_cold_wcs,ff_hot_wcs,sf_cold,sf_hot,fs_cold,fs_hot -j 5` | d6c55ca |
| | `signoff sim signoff/outside.toml step --corner ss_hot,ff_cold,ff_hot -j 3` | 01d0894 |

The offset row ran its 40 fixed-seed samples at each crossing, where CI runs them at tt. No run stopped.

## Rectifier at 2.5 V

Nominal runs, without mismatch. The last column is the margin at the worst crossing.

| Row | Limit | ss -40 C bcs | ss 125 C bcs | ff -40 C wcs | ff 125 C wcs | sf -40 C | sf 125 C | fs -40 C | fs 125 C | Margin |
|---|---|---|---|---|---|---|---|---|---|---|
| VCE | at least 80 % | 89.63 % | 89.53 % | 89.17 % | 89.30 % | 89.26 % | 89.38 % | 89.51 % | 89.52 % | 9.17 points (ff -40 C wcs) |
| PCE | at least 60 % | 93.49 % | 93.12 % | 92.24 % | 93.09 % | 92.94 % | 93.37 % | 92.46 % | 92.92 % | 32.2 points (ff -40 C wcs) |
| Reverse charge | at most 2 % | 0.188 % | 0.174 % | 0.095 % | 0.151 % | 0.137 % | 0.161 % | 0.194 % | 0.152 % | 1.81 points (fs -40 C) |
| Start-up to 2.0 V | at most 500 us | 20.21 us | 18.67 us | 18.50 us | 18.24 us | 18.97 us | 18.29 us | 19.59 us | 18.41 us | 480 us (ss -40 C bcs) |
| Drift of mean VOUT | at most 2 mV | 0.001 mV | 0.002 mV | 0.124 mV | 0.016 mV | 0.015 mV | 0.014 mV | 0.115 mV | 0.012 mV | 1.88 mV (ff -40 C wcs) |
| Closings in one half-period (our chatter row) | at most 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | met |

VCE lies between 89.17 and 89.63 % and PCE between 92.24 and 93.49 %, against 88.88 to 89.53 % and 92.29 to 93.64 % at the binding corners (datasheet, Rectifier figures), and the reverse charge stays under 0.2 %.

The reverse_mismatch row's 10 fixed-seed samples, which CI runs at tt, ran at the four passive crossings, at the two binding corners that the crossings at 1.4 V fall on, and at fs -40 C. The controller benches below show the latest openings on the fast ramp at ss -40 C, fs -40 C and ss -40 C with bcs passives, and the earliest on the slow ramp at ff 125 C.

| Corner | Reverse charge, least | Greatest | Margin | Closings in one half-period |
|---|---|---|---|---|
| ss -40 C (binding, wcs) | 0.131 % | 1.252 % (sample 10) | 0.75 points | 1 in every sample |
| ff 125 C (binding, bcs) | 0.170 % | 0.202 % (sample 2) | 1.80 points | 1 in every sample |
| ss -40 C bcs | 0.179 % | 0.413 % (sample 10) | 1.59 points | 1 in every sample |
| ss 125 C bcs | 0.159 % | 0.194 % (sample 10) | 1.81 points | 1 in every sample |
| ff -40 C wcs | 0.081 % | 0.244 % (sample 10) | 1.76 points | 1 in every sample |
| ff 125 C wcs | 0.138 % | 0.163 % (sample 2) | 1.84 points | 1 in every sample |
| fs -40 C | 0.101 % | 0.451 % (sample 10) | 1.55 points | 1 in every sample |

Sample 10 of the fixed seeds gives the most reverse charge everywhere but at the two ff 125 C corners. At ss -40 C it gives 1.25 % and the next sample 0.47 %, the tail that the fresh draws of the datasheet (Mismatch at the other corners) take over 2 % in 2 of 20 samples. That is design review finding R11, which stays open. The crossings do not make it worse: with bcs passives the bias current at ss -40 C is higher and the same sample gives 0.41 %.

## Controller

On the extracted controller. The controller current is the greater of the two static states, and at the two crossings at 1.4 V it was drawn at 1.4 V. The offset edges are the least and greatest of mean minus and plus 3 sigma over 40 samples at 1.4, 2.2 and 3.3 V. The ramp figures are at the crossing's own supply. Turn-on thresholds and delays cover 1.4, 2.2 and 3.3 V.

| Crossing | Controller current | Offset edges | Ramp, 2.7 mV/us | Ramp, 5.2 mV/us | Turn-on threshold | Delay, turn-off / turn-on edge, worst |
|---|---|---|---|---|---|---|
| ss_cold_1v4 | 185.9 nA (1.4 V) | 0.32 to 9.27 mV | -397 ns | +188 ns | 122.8 to 129.9 mV | 352 ns / 3648 ns |
| ff_hot_1v4 | 357.0 nA (1.4 V) | 2.14 to 11.15 mV | **-1602 ns** | -572 ns | 188.0 to 192.8 mV | 192 ns / 1886 ns |
| ss_cold_bcs | 263.0 nA | 0.70 to 9.64 mV | -555 ns | +68 ns | 132.3 to 139.2 mV | 269 ns / 2759 ns |
| ss_hot_bcs | 380.2 nA | 1.49 to 10.41 mV | -952 ns | -172 ns | 207.0 to 212.7 mV | 212 ns / 2121 ns |
| ff_cold_wcs | 195.2 nA | 1.14 to 10.22 mV | -715 ns | +8 ns | 122.4 to 129.2 mV | 312 ns / 3833 ns |
| ff_hot_wcs | 287.7 nA | 1.75 to 10.75 mV | -1092 ns | -252 ns | 177.0 to 182.2 mV | 232 ns / 2447 ns |
| sf_cold | 226.3 nA | 1.10 to 10.10 mV | -735 ns | -12 ns | 126.8 to 133.4 mV | 292 ns / 3173 ns |
| sf_hot | 329.9 nA | 1.76 to 10.72 mV | -1095 ns | -252 ns | 188.6 to 193.8 mV | 212 ns / 2144 ns |
| fs_cold | 223.0 nA | 0.66 to 9.65 mV | -515 ns | +108 ns | 126.5 to 133.4 mV | 312 ns / 3371 ns |
| fs_hot | 325.2 nA | 1.36 to 10.32 mV | -879 ns | -132 ns | 196.0 to 201.6 mV | 232 ns / 2422 ns |
| Limit | at most 500 nA at 3.3 V | -15 to 15 mV | -1500 to 400 ns (ours) | -1500 to 400 ns (ours) | 60 to 250 mV (ours) | at most 200 ns (stretch) |
| Margin | 120 nA (ss_hot_bcs) | 3.85 mV (ff_hot_1v4) | missed by 102 ns | 212 ns (ss_cold_1v4) | 37.3 mV (ss_hot_bcs) | missed |

At 3.3 V the controller current at ss -40 C and ff 125 C is that of the binding corners, 199.2 and 373.7 nA, as in CI. The resistor corner moves the generated bias more than the transistor corner does. ss 125 C with bcs passives draws 380.2 nA, the most of any corner and a little more than the binding ff 125 C corner, and ff -40 C with wcs passives draws 195.2 nA, the least at 3.3 V and a little less than the binding ss -40 C corner. The turn-on edge follows this current, so ff -40 C with wcs passives gives the slowest turn-on edge of any corner.

The iq row runs without mismatch. A draw of 20 samples with a fresh seed at the two corners of the greatest current, `signoff sim signoff/crossings.toml iq --corner ss_hot_bcs,ff_hot --samples 20 --seed 34001 -j 6` at commit 1774621, gave an on-state current of 387.4 nA mean and 29.1 nA sigma at ss 125 C with bcs passives (430.2 nA the most), and 381.1 nA and 29.3 nA at ff 125 C (424.0 nA). Mean plus 3 sigma is 474.6 nA at the crossing and 468.9 nA at the binding corner, under the 500 nA limit by 25 and 31 nA. We took the mean and sigma from the 20 run logs of each corner.

## Ramp against supply

Our ramp row runs at the corner's supply, 3.3 V at every binding corner. The crossings at 1.4 V showed that the opening moves earlier as the supply falls, so the ramp bench ran at every corner at 1.4, 2.2 and 3.3 V. The figures are in ns, from NVC falling through VOUT to the switch gate crossing half supply, and the row's window is -1500 to +400 ns.

| Corner | 2.7 mV/us, 1.4 V | 2.2 V | 3.3 V | 5.2 mV/us, 1.4 V | 2.2 V | 3.3 V |
|---|---|---|---|---|---|---|
| tt | -894 | -735 | -715 | -132 | -32 | -12 |
| ss -40 C | -397 | -279 | -275 | +188 | +260 | +268 |
| ss 125 C | -894 | -694 | -654 | -132 | -12 | +28 |
| ff -40 C | -1094 | -975 | -975 | -252 | -192 | -172 |
| ff 125 C | **-1602** | -1395 | -1335 | -572 | -452 | -412 |
| ss -40 C bcs | -714 | -555 | -555 | -32 | +48 | +68 |
| ss 125 C bcs | -1214 | -994 | -952 | -332 | -207 | -172 |
| ff -40 C wcs | -834 | -715 | -715 | -72 | -12 | +8 |
| ff 125 C wcs | -1334 | -1155 | -1092 | -412 | -292 | -252 |
| sf -40 C | -854 | -738 | -735 | -112 | -32 | -12 |
| sf 125 C | -1350 | -1155 | -1095 | -419 | -299 | -252 |
| fs -40 C | -634 | -515 | -515 | +28 | +104 | +108 |
| fs 125 C | -1134 | -934 | -879 | -292 | -172 | -132 |

The opening is 80 to 270 ns earlier at 1.4 V than at 3.3 V, most of all at 125 C. Two things add up. The mean offset over the 40 samples is higher at 1.4 V, by 0.26 mV at ss_cold_1v4 and 0.50 mV at ff_hot_1v4, and on the 2.7 mV/us ramp 0.5 mV alone is 185 ns. The rest, 25 to 80 ns, is the shorter delay of the gate's smaller swing to half supply. The late side is set at 3.3 V and the early side at 1.4 V. Over all corners and supplies the openings span -1602 to +268 ns, 1870 ns against the 1900 ns window, so no shift of the whole window holds both edges with a useful margin, and the late side is the one that the reverse charge needs (design review, R11). Mending the early edge means an offset and a delay that vary less with supply. That is a change of the comparator, not made here, and the miss stands in the pending list as `pumrect:crossings:ramp_ff_hot_1v4`.

The rect runs at a weaker source below show what the early opening costs. At ff 125 C with VOUT at 1.42 V, every rect row holds with 0.28 % reverse charge and 91.8 % PCE.

## Controller at a VOUT of 1.4 V

In the rectifier VOUT is about 0.89 of the source peak once the controller runs, so a VOUT of 1.4 V needs a source peak of about 1.6 V.

| Corner | Source peak | Mean VOUT | VCE | PCE | Reverse charge | Closings in one half-period |
|---|---|---|---|---|---|---|
| tt | 1.5 V | 1.339 V | 89.29 % | 92.00 % | 0.203 % | 1 |
| tt | 1.6 V | 1.430 V | 89.35 % | 92.28 % | 0.192 % | 1 |
| ff 125 C | 1.5 V | 1.333 V | 88.86 % | 91.35 % | 0.299 % | 1 |
| ff 125 C | 1.6 V | 1.423 V | 88.91 % | 91.79 % | 0.282 % | 1 |
| ss -40 C | 1.6 V | 0.978 V | 61.09 % | 63.55 % | 0.012 % | 0 |
| ss -40 C | 1.7 V | 1.522 V | 89.51 % | 92.59 % | 0.141 % | 1 |
| ss -40 C | 1.8 V | 1.612 V | 89.54 % | 92.70 % | 0.136 % | 1 |
| ss -40 C | 1.9 V | 1.702 V | 89.56 % | 92.77 % | 0.131 % | 1 |
| ss -40 C | 2.0 V | 1.791 V | 89.56 % | 92.68 % | 0.133 % | 1 |

At tt and ff 125 C the controller starts from VOUT = 0 with a 1.5 V source and runs from 1.33 V. At ss -40 C a 1.6 V source does not start it. The bypass diode alone lifts VOUT to 0.98 V, below the level at which the controller starts at ss -40 C, and the rectifier stays passive with VCE 61 %. With 1.7 V it starts and runs from 1.52 V.

Once running, the ss -40 C controller holds on below 1.4 V. The amplitude-step bench with its low phase at 1.55 and 1.6 V in place of 0.8 V steps the source down from 2.5 V after 312.5 us, and after 1.1 ms at the lower peak VOUT stands at 1.386 V and 1.431 V with VCE 89.41 % and 89.45 %, which the bypass alone cannot give (61 % above). So the ss -40 C controller works from 1.4 V but does not start there. No row covers a source between 0.8 and 2.5 V, so this start-up level is not gated.

## Amplitude step at the crossings

The amplitude-step bench (amplitude-step page) takes the source peak from 2.5 V to 0.8 V for 1.1 ms and back. It ran at the eight crossings at 3.3 V and at the three binding corners that the amplitude-step page does not cover.

| Corner | Mean VOUT at the end of the 0.8 V phase | VCE there | Recovery to 2.0 V | VCE after the step back | Closings in one half-period after it |
|---|---|---|---|---|---|
| ss 125 C | 0.601 V | 75.09 % | 31.25 us | 89.52 % | 1 |
| ff -40 C | 0.262 V | 32.73 % | 35.70 us | 88.87 % | 1 |
| ff 125 C | 0.680 V | 84.94 % | 31.16 us | 89.13 % | 1 |
| ss -40 C bcs | 0.055 V | 6.89 % | 58.13 us | 89.63 % | 1 |
| ss 125 C bcs | 0.612 V | 76.54 % | 31.25 us | 89.54 % | 1 |
| ff -40 C wcs | 0.260 V | 32.50 % | 36.04 us | 89.17 % | 1 |
| ff 125 C wcs | 0.680 V | 84.97 % | 31.15 us | 89.30 % | 1 |
| sf -40 C | 0.176 V | 21.99 % | 36.75 us | 89.26 % | 1 |
| sf 125 C | 0.663 V | 82.85 % | 31.18 us | 89.38 % | 1 |
| fs -40 C | 0.068 V | 8.50 % | 38.51 us | 89.51 % | 1 |
| fs 125 C | 0.659 V | 82.35 % | 31.21 us | 89.52 % | 1 |

After the step back the controller starts again at every corner, VOUT reaches 2.0 V within 59 us (58.6 us at ss -40 C on the amplitude-step page), and VCE returns to its value before the step within 0.01 points. At 125 C the controller keeps running at 0.8 V from a VOUT of 0.6 to 0.68 V. At -40 C it stops, and VOUT falls to 0.06 to 0.26 V, lowest at ss and fs. At ff -40 C VOUT was still falling by 18 mV a period at the end of the low phase.

## Open items

- Before the mend our ramp row missed at ff 125 C with the controller at 1.4 V (-1602 ns against -1500 ns at 2.7 mV/us). After it the opening there is -1414 ns, and the pending row is gone.
- The delay stretch row's turn-on edge is slowest at ff -40 C with wcs passives, 2209 ns at 3.3 V after the mend (3833 ns before), past the 2184 ns of the binding ss -40 C corner.
- Design review R11: the late turn-off over mismatch is mended (comparator page, Turn-off over mismatch), but the reverse_mismatch samples at the crossings were not run again after the mend. The early side over mismatch stays pending.
- The controller current over mismatch is not gated by a row. At ss 125 C with bcs passives its mean plus 3 sigma is 474.6 nA, 25 nA under the limit (Controller).
