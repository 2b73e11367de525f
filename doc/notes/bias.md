# bias

The bias block makes the whole bias bus from the 10 uA IBIAS. IBIAS enters the cascode gate node of a wide-swing NMOS master and flows through RN (res_high_po, W=0.69 L=50, about 25 kOhm) to NB, which is the drain of the master's cascode. The drop across RN sets NBC above NB, so the master's bottom devices sit at about 0.22 V, the same drain level that NBC gives every consumer. The block needs no start-up circuit because IBIAS has no other path than RN and the master.

The PMOS master carries 2 uA pulled by two cascoded NB units at node PB, which is the drain of its own cascode. PBC comes from a separate branch, three diode-connected PB units lowered by RP (W=0.69 L=200) at 3 uA. The PBC branch is pulled by plain NB units because PBC falls to 0.17 V at ss_cold, where a cascoded sink would leave saturation. Its current only sets a cascode level.

VFG comes from a replica stack. Five cascoded PB units feed 5 uA into a diode-connected follower unit (nfet_01v8_lvt W=2 L=0.5) whose source is the node VT0. The node is pulled by 9.5 cascoded NB units, so the input replica (nfet_01v8_lvt W=5 L=2, gate on VREF, drain on VDD) carries the remaining 4.5 uA of a tap input device. VFG is then VT0 plus the follower's Vgs at 5 uA with its source at VT0.

Every mirror is built from separate unit devices. A single wide device copies the unit badly in this PDK. At tt an nfet_01v8 W=10 L=2 carries 1.30 times ten W=1 L=2 units at the same gate voltage, and a pfet_01v8 W=20 L=2 carries only 0.28 times ten W=2 L=2 units. Each consumer must therefore build a k-unit device as k separate unit devices.

Every output leaves the block through an RC filter of res_high_po and cap_mim_m3_1, and the consumers load these lines with gates only. The block's own devices use the unfiltered nodes (NBC inside the block is the IBIAS node itself).

| Line | Resistor | Capacitor | Returned to | Corner with the bench load |
|---|---|---|---|---|
| NB | W=0.69 L=80, about 40 kOhm | 1 pF | VSS | about 1 MHz with 3 pF |
| NBC | W=0.69 L=80 | 0.5 pF | VSS | about 1.1 MHz with 3 pF |
| PB | W=0.69 L=80 | 1 pF | VDD | about 1 MHz with 3 pF |
| PBC | W=0.69 L=20, about 10 kOhm | 0.2 pF | VDD | about 5 MHz with 3 pF |
| VFG | W=0.69 L=60, about 30 kOhm | 4 pF | VSS | about 1.2 MHz with 0.5 pF |

VFG carries the largest filter because it reaches OUT through the capacitance at SUM, a transfer that rises with frequency. PBC is the slowest line at start-up and its noise only moves cascode gates, so its filter is short. A 1 pF cap_mim_m3_1 (W=L=22) decouples VREF inside the block.

## Ports

| Pin | Level (tt) | Notes |
|---|---|---|
| VDD, VSS | 1.71 to 1.89 V | |
| IBIAS | 0.94 V | 10 uA into the pin |
| VREF | 1.0 V | gate of the VT0 replica and the 1 pF decoupling capacitor |
| PB | 0.65 V | PB unit pfet_01v8 W=2 L=2 at 1 uA |
| PBC | 0.35 V | holds a PB unit's drain 0.30 V below VDD |
| NB | 0.70 V | NB unit nfet_01v8 W=1 L=2 at 1 uA |
| NBC | 0.94 V | holds an NB unit's drain at 0.22 V |
| VFG | 1.039 V | follower unit at 5 uA with its source at VT0 |

## Budget

| Row | Planned | Measured (worst corner) | Bench |
|---|---|---|---|
| supply with IBIAS | about 25 uA | 24.75 uA at tt, 24.89 at ff_hot | bias_op |
| bias noise at OUT, ss_hot | 50 uV | about 27 uV, estimated from VFG | bias_noise, ss_hot |
| output settling after start-up | about 2.5 us | 3.21 us (PBC), VFG 2.39 us | bias_startup, ss_hot and ss_cold |
| VREF kick from nine taps | several times lower | 1.9 times lower, 0.3 mV left at 45 ns | bias_vref, ss_hot |

## Results

Bench benches/blocks/bias_op.sp, netlist: schematic. VFG carries 0.5 pF and every other output 3 pF. The probe input device runs at 4.5 uA.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| NB (V) | 0.695 | 0.744 | 0.686 | 0.701 | 0.641 |
| NBC (V) | 0.938 | 1.010 | 0.967 | 0.907 | 0.859 |
| PB (V) | 0.645 | 0.478 | 0.622 | 0.684 | 0.829 |
| PBC (V) | 0.351 | 0.174 | 0.289 | 0.429 | 0.555 |
| VFG (V) | 1.039 | 1.047 | 1.046 | 1.033 | 1.032 |
| VT0 in the replica (V) | 0.381 | 0.343 | 0.383 | 0.380 | 0.421 |
| cascoded NB unit error (%) | +0.025 | +0.010 | +0.025 | +0.028 | +0.061 |
| cascoded PB unit error (%) | -0.019 | -0.069 | -0.023 | -0.010 | +0.069 |
| VFG - VT0 error (mV) | -4.3 | -4.0 | -4.2 | -4.3 | -4.8 |
| supply current with IBIAS (uA) | 24.75 | 24.57 | 24.65 | 24.84 | 24.89 |

Bench benches/blocks/bias_startup.sp, same loads. The time runs from the end of the last ramp until the output stays within 1% of its final value (us).

| Worst output settling (us) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| supply and IBIAS together in 0.1 us | 2.55 | 2.94 | 3.02 | 2.11 | 2.07 |
| supply and IBIAS together in 10 us | 1.01 | 0.89 | 1.11 | 0.82 | 0.83 |
| IBIAS 1 us after the supply | 2.73 | 3.05 | 3.21 | 2.27 | 2.34 |
| VFG alone, worst of the three | 1.89 | 2.39 | 2.28 | 1.56 | 1.68 |

PBC is the worst output in every fast and late start. It follows NB and then slews 3 pF at the 3 uA of its branch. With the first round's 4 uA branch the same bench read 2.64 us (fast) and 2.73 us (late) at ss_hot, and the supply was 25.8 uA at tt.

Bench benches/blocks/bias_noise.sp, .noise of each output with the IBIAS source resistance noiseless. The f-weighted figure is the line's noise through a transfer that rises as f/50 MHz, the shape by which VFG reaches OUT through the capacitance at SUM (uV rms, 1 kHz to 50 MHz).

| f-weighted line noise (uV) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| VFG | 5.37 | 4.34 | 5.01 | 5.82 | 6.68 |
| NB | 3.42 | 2.93 | 3.40 | 3.48 | 4.03 |
| NBC | 3.11 | 2.71 | 3.15 | 3.12 | 3.62 |
| PB | 3.73 | 3.24 | 3.74 | 3.74 | 4.29 |
| PBC | 8.44 | 7.39 | 8.61 | 8.27 | 9.23 |

The same bench on the first-cut block with 0.2 pF on VFG reads 117.7 uV for VFG at ss_hot. The element measured 588 uV at OUT from VFG, a factor of 5.0 from that figure to OUT. Scaled by that factor, the filtered VFG (5.3 uV at ss_hot with 0.2 pF of load, 5.0 uV with 0.5 pF) gives about 27 uV at OUT. A 1 pF, 40 kOhm filter read 16.4 uV (about 80 uV at OUT), which is why VFG got the larger capacitor. This is an estimate; the element's noise bench was not run with this block.

Bench benches/blocks/bias_vref.sp puts nine taps, each into 25 kOhm at VT0, on a VREF driven through 3.5 kOhm, steps all nine VIN between 0.8 and 1.2 V, and reads the kick on VREF and its residue 45 ns after the step. Rows without and with 2 and 4 pF come from netlist copies of the block.

| VREF at ss_hot, step up / down | none | 1 pF (kept) | 2 pF | 4 pF |
|---|---|---|---|---|
| kick (mV) | 23.2 / 13.9 | 12.4 / 7.3 | 8.1 / 5.4 | 4.9 / 3.8 |
| residue at 45 ns (mV) | 0.01 / 0.05 | -0.07 / 0.30 | -0.57 / 0.88 | -1.30 / 1.49 |

With all nine codes at +1 a VREF error reaches OUT about three times over, so the 4 pF first sized for the kick left up to 4.5 mV at OUT at the sampling time, against 0.15 mV with no capacitor. The 1 pF halves the kick and leaves 0.3 mV on VREF (0.46 mV at ff_hot). Over the five corners the kept capacitor gives kicks of 11.4 to 21.2 mV.

## Element check with the first-cut summing stage

The element benches were run once at ss_hot as a sanity check, with this block and tap_vi but the first-cut sum_stage (sized for the old currents), so their figures judge neither block:

- noise (`signoff sim ... noise --corner ss_hot`, per-device shares from a copy of its deck): 1310 uV at OUT in all, of which the bias block is 57.8 uV, the nine taps 552 uV, the ladders 107 uV and the summing stage 1079 uV. The first cut's bias share was 588 uV. The bias share is now dominated by the PMOS master (its two NB sinks 28 uV each, its two pfets 16 uV each), whose low-frequency noise the filters do not reach and which the first-cut summing stage copies into 172 PB units.
- settling (`signoff sim ... settling --corner ss_hot`): 71 ns rising and 116 ns falling. Netlist copies of the same run give 51 ns rising with the VFG filter removed, 51 ns with the other filters removed, and 74 ns with a 10 kOhm VFG filter. The extra 4 mV of slow overshoot that crosses the 1% band therefore comes with a VFG held steady by its capacitor, not with the filter's own recovery. This should be read again with the new summing stage.

## Not met

- PBC settles in 2.9 to 3.2 us at ss_cold and ss_hot against about 2.5 us, traded for 1 uA of supply. The element's start-up limit is 5 us.
- The VREF kick drops only 1.9 times, because a larger capacitor leaves a slower residue at the sampling time (table above).
- The bias block's noise at OUT is an estimate from the line noise, not an element run.

## Not run

- The element's noise and settling benches with this block.
- Mismatch on the bias block.
- The crossed corners outside the five corners.
