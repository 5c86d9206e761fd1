# Charge pump (cp) and loop filter (lf)

## cp

The pump takes the replica current IB into a diode (MPD) and copies it through four switched legs into an NMOS reference diode (MND). MND sets the sink (MNS, same size), the idle buffer's tail and, through MNC and the PMOS diode MPR, the source (MPS, twice MPR). The PMOS mirrors are L = 1 um and the NMOS mirrors on nref L = 2 um, all with 2 um fingers, so a ratio is changed by editing ng and w together.

The source and sink currents are steered by four small switches, either to VCP or to an idle node. Each switch gate comes from a local inverter with one strong and one weak device, so that the switch turning on conducts before its partner turns off (make before break). The source pair's inverters pull down hard, the sink pair's pull up hard. A five-transistor OTA (MI1 to MI4, NMOS pair so that it works down to VCP = 0.45 V, all at L = 2 um) holds the idle node at VCP as a unity-gain buffer. The note "Static phase error: the pump's steering gap" explains why the steering and the idle node's offset matter.

Plain mirrors did not match well enough on SG13G2, so we added a full-size replica branch (MRS, MRU, MRD, MRN). Its middle node rep is compared with VCP by the pair MT1/MT2, which pulls extra current through MPR until rep equals VCP. The source is trimmed to the sink at the real VCP. The trim range is +-50% of the nominal source, and CR sets the dominant pole of that loop.

| port | direction | function |
|---|---|---|
| UP, UPB | in | UP high sources into VCP (raises VCTRL) |
| DN, DNB | in | DN high sinks from VCP |
| B0, B1 | in | band bits |
| IB | inout | replica current from rbias, sunk out of MPD |
| VCP | inout | pump output to lf |
| VDD, VSS | supply | |

### Band fraction

The legs have weights 6, 4, 3 and 1 fingers against 48 in MPD. Leg D is always on (its switch gate is tied to VDD, so its drop matches the others). The band switches are NMOS because nref sits near 0.3 to 0.5 V, where a PMOS switch would barely conduct. Each switch is 0.5 um wide per unit of its leg.

| B1 B0 | legs on | units | Icp/IB nominal | current against band 00 at VCP 0.6 V, tt |
|---|---|---|---|---|
| 00 | A B C D | 14 | 0.292 | 1 |
| 01 | B C D | 8 | 0.167 | 0.593 |
| 10 | B D | 5 | 0.104 | 0.383 |
| 11 | C D | 4 | 0.083 | 0.311 |

The last column is the sink current of the model bench's pump run (run acq_model_tt, schematic). Legs B and C were one finger smaller (12, 6, 4 and 3 units) until the acquisition work of the note "Acquisition and harmonic starts against pump current and precharge level (model)", which has the reason and the figures.

The decoder is three kit gates and an inverter: enable A = NOR(B1, B0), enable B = NAND(B1, B0), enable C = NAND(B1, not B0). The slower bands come out 4 to 9% above their unit counts (5 to 12% with the earlier legs) because MND runs deeper in weak inversion at low current, and the NMOS mirror ratio of this kit shifts by about 10% between 0.3 V and 0.6 V of drain voltage even at L = 2 um. If the loop needs the fractions closer, the leg weights can be changed (for example leg C to 1.5 units by a 3 um finger), or MND can be cascoded.

## lf

| device | size | value at tt |
|---|---|---|
| C1 (cap_cmim, VCP to VSS) | 31 x 31 um | 1.446 pF |
| R2 (rppd, VCP to VCTRL) | w 2 um, l 2.4 um | 345 ohm |
| C2 (cap_cmim, VCTRL to VSS) | 13 x 13 um | 0.256 pF |
| MP1, MP2 (PRE switches) | 1 / 0.13 um | |

The capacitances and R2 come from a small AC and DC run on the kit devices. At ss_hot (cap_wcs, res_wcs) they are 1.591 pF, 0.281 pF and 380 ohm, and at ff_cold 1.302 pF, 0.230 pF and 314 ohm. R2 (C2 + 0.3 pF) is 0.19 ns at tt and 0.22 ns at ss_hot. With a 0.2 pF line the total is about 1.92 pF, so Icp0 = 50 uA and Kdl = 10 ns/V give beta = 0.26.

PRE drives both PMOS switches through a kit inverter, pulling VCP and VCTRL to VDD. Wire loads are 10 fF cap_cpara on VCP and VCTRL.

## Results

The figures in this section are of the earlier cell, with the switch gates driven straight from scpd, the follower at L = 0.5 and 1 um, a quarter-size replica and NMOS mirrors at L = 1 um. The current cell's figures are in the note "Static phase error: the pump's steering gap".

All figures are schematic. The DC sweep drives IB with an NMOS stand-in (W 3 um, L 0.5 um, gate at VCP) that sinks 33 to 204 uA over 0.45 to 0.75 V at tt. The transient benches drive UP, UPB, DN and DNB from 50 ohm pulse sources with 50 ps edges through kit inverters at 600 MHz, and load VCTRL with a 0.2 pF cap_cmim. In the cp + lf runs the stand-in gate sits on VCTRL.

UP/DN mismatch, (Isrc - Isnk)/mean in %, from the DC sweep with VCP held:

| corner | band | 0.45 V | 0.50 V | 0.60 V | 0.70 V | 0.75 V |
|---|---|---|---|---|---|---|
| tt | 00 | 0.18 | 0.11 | 0.17 | 0.18 | -0.05 |
| tt | 01 | 0.36 | 0.17 | 0.12 | 0.14 | 0.15 |
| tt | 10 | 0.49 | 0.23 | 0.10 | 0.11 | 0.12 |
| tt | 11 | 0.59 | 0.28 | 0.09 | 0.08 | 0.10 |
| ss_hot | 00 | 0.05 | -0.06 | -0.08 | -0.11 | -0.56 |
| ss_hot | 01 | 0.28 | 0.02 | -0.15 | -0.13 | -0.13 |
| ss_hot | 10 | 0.45 | 0.10 | -0.18 | -0.19 | -0.17 |
| ss_hot | 11 | 0.59 | 0.18 | -0.20 | -0.23 | -0.22 |
| ff_cold | 00 | 0.40 | 0.32 | 0.42 | 0.49 | 0.38 |
| ff_cold | 01 | 0.56 | 0.38 | 0.36 | 0.44 | 0.46 |
| ff_cold | 10 | 0.68 | 0.44 | 0.34 | 0.42 | 0.44 |
| ff_cold | 11 | 0.78 | 0.49 | 0.33 | 0.40 | 0.42 |

Pump current in band 00 at tt is 26.5, 49.7 and 79.1 uA at VCP = 0.5, 0.6 and 0.7 V (IB = 51, 100 and 166 uA).

Net charge per cycle with UP and DN both pulsed 0.4 ns at 600 MHz, VCP held, in fC (positive into VCP):

| corner | band | 0.45 V | 0.50 V | 0.60 V | 0.70 V | 0.75 V |
|---|---|---|---|---|---|---|
| tt | 00 | 0.135 | 0.116 | 0.091 | 0.045 | -0.144 |
| tt | 01 | 0.139 | 0.124 | 0.086 | 0.023 | -0.027 |
| tt | 10 | 0.140 | 0.129 | 0.095 | 0.025 | -0.027 |
| tt | 11 | 0.140 | 0.133 | 0.105 | 0.031 | -0.021 |
| ss_hot | 00 | 0.123 | 0.088 | 0.020 | -0.111 | -0.387 |
| ss_hot | 01 | 0.146 | 0.117 | 0.049 | -0.062 | -0.147 |
| ss_hot | 10 | 0.158 | 0.135 | 0.072 | -0.037 | -0.116 |
| ss_hot | 11 | 0.166 | 0.148 | 0.091 | -0.017 | -0.094 |
| ff_cold | 00 | 0.179 | 0.180 | 0.225 | 0.280 | 0.179 |
| ff_cold | 01 | 0.165 | 0.165 | 0.168 | 0.171 | 0.161 |
| ff_cold | 10 | 0.156 | 0.160 | 0.160 | 0.142 | 0.123 |
| ff_cold | 11 | 0.150 | 0.156 | 0.160 | 0.133 | 0.107 |

Divided by Icp this is 1.8 ps in band 00 at 0.6 V and tt, but 7.5 ps in band 11 at 0.6 V and 18 ps in band 11 at 0.5 V, because the charge stays near 0.1 fC while the current falls with the band. The idle node sits 5 to 10 mV above VCP in these runs, and the charge barely moved when the switch widths were changed, so we suspect the idle offset times the large MPS drain capacitance. This is still open.

cp + lf transient, VCTRL starting at 0.6 V:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| VCTRL step for one 0.4 ns UP pulse | 10.0 mV | 6.3 mV | 16.7 mV |
| VCTRL overshoot above its final value | under 0.01 mV | under 0.01 mV | under 0.01 mV |
| VCP peak above its final value | 0.56 mV | 0.44 mV | 0.77 mV |
| VCTRL ripple, equal 0.4 ns pulses every cycle | 0.28 mV | 0.22 mV | 0.37 mV |
| VCTRL step at PRE release | +0.84 mV | +0.71 mV | +1.01 mV |
| VCTRL drift in 20 ns after release | 0.05 mV or less | 0.05 mV or less | 0.05 mV or less |
| cp supply at 0.6 V, band 00, pulsing | 0.33 mW | 0.21 mW | 0.51 mW |

The supply includes the IB current itself. At tt it is 0.17, 0.33 and 0.53 mW at VCP = 0.5, 0.6 and 0.7 V in band 00, and 0.18 mW in band 11 at 0.6 V. While VCTRL sits at VDD (PRE held, or just released) the stand-in sinks its full current, and the pump draws about 0.9 mW at tt.

## Known limits

The trim loop settles a 20 mV step on VCP in about 10 ns with a small overshoot. During acquisition VCP can fall faster than rep can follow, so in a run with 1 ns DN pulses every cycle from PRE, rep lagged VCP by up to 0.12 V and the source sat at the edge of its trim range until VCP slowed down. The idle buffer tail is Icp/2, so it cannot hold the idle node through DN-only or UP-only pulses longer than about half the cycle. The idle node then drifts by a few hundred mV and recovers within about a nanosecond once the pulses shorten. Above VCP = 0.7 V in band 00 the source runs short of headroom, which shows as the larger charge at 0.75 V.
