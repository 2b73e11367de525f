# bias

The bias block makes the whole bias bus from the 10 uA IBIAS. IBIAS enters the cascode gate node of a wide-swing NMOS master and flows through RN (res_high_po, W=0.69 L=50, about 25 kOhm) to NB, which is the drain of the master's cascode. The drop across RN sets NBC above NB, so the master's bottom devices sit at about 0.22 V, the same drain level that NBC gives every consumer. The block needs no start-up circuit because IBIAS has no other path than RN and the master. NBC is taken from the IBIAS node through one res_high_po unit so that the pin sees no bus capacitance directly.

The PMOS master carries 2 uA pulled by two cascoded NB units at node PB, which is the drain of its own cascode. PBC comes from a separate branch, four diode-connected PB units lowered by RP (W=0.69 L=150) at 4 uA. The PBC branch is pulled by plain NB units because PBC falls to 0.17 V at ss_cold, where a cascoded sink would leave saturation. Its current only sets a cascode level.

VFG comes from a replica stack. Five cascoded PB units feed 5 uA into a diode-connected follower unit (nfet_01v8_lvt W=2 L=0.5) whose source is the node VT0. The node is pulled by 9.5 cascoded NB units, so the input replica (nfet_01v8_lvt W=5 L=2, gate on VREF, drain on VDD) carries the remaining 4.5 uA of a tap input device. VFG is then VT0 plus the follower's Vgs at 5 uA with its source at VT0.

Every mirror is built from separate unit devices. A single wide device copies the unit badly in this PDK. At tt an nfet_01v8 W=10 L=2 carries 1.30 times ten W=1 L=2 units at the same gate voltage, and a pfet_01v8 W=20 L=2 carries only 0.28 times ten W=2 L=2 units. Each consumer must therefore build a k-unit device as k separate unit devices.

Every output leaves the block through an RC filter of res_high_po and cap_mim_m3_1, so the consumers, which load these lines with gates only, see the block's own noise only below the filter corner. NB, NBC, PB and VFG each have W=0.69 L=80 (about 40 kOhm) and 1 pF (0.5 pF on NBC). PBC has W=0.69 L=20 with 0.2 pF, because it is the slowest line at start-up and its noise only moves cascode gates. With the bench's 3 pF of bus load the corners are near 1 MHz (about 1.6 MHz on PBC). The PB and PBC capacitors return to VDD and the others to VSS. NBC is now the filtered IBIAS node, and the block's own cascodes use the unfiltered node. A 4 pF cap_mim_m3_1 (W=L=45) decouples VREF; with the 3.5 kOhm follower that drives VREF this is a 14 ns time constant.

## Ports

| Pin | Level (tt) | Notes |
|---|---|---|
| VDD, VSS | 1.71 to 1.89 V | |
| IBIAS | 0.94 V | 10 uA into the pin |
| VREF | 1.0 V | gate of the VT0 replica and the 4 pF decoupling capacitor |
| PB | 0.65 V | PB unit pfet_01v8 W=2 L=2 at 1 uA |
| PBC | 0.35 V | holds a PB unit's drain 0.30 V below VDD |
| NB | 0.70 V | NB unit nfet_01v8 W=1 L=2 at 1 uA |
| NBC | 0.94 V | holds an NB unit's drain at 0.22 V |
| VFG | 1.039 V | follower unit at 5 uA with its source at VT0 |

## Results

Bench benches/blocks/bias_op.sp, netlist: schematic, 3 pF on each output, probe input device at 4.5 uA.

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
| supply current with IBIAS (uA) | 25.8 | 25.6 | 25.7 | 25.9 | 26.0 |

Bench benches/blocks/bias_startup.sp with the final filters, time from the end of the last ramp until the output stays within 1% (us). Only ss_hot and ff_cold were run with the final filters; ss_cold was run with a 40 kOhm PBC resistor (3.2 us fast, 3.3 us late, 1.0 us slow).

| Worst output settling (us) | ss_hot | ff_cold |
|---|---|---|
| supply and IBIAS together in 0.1 us | 2.64 | 1.88 |
| supply and IBIAS together in 10 us | 0.76 | 0.53 |
| IBIAS 1 us after the supply | 2.73 | 1.94 |

PBC is the worst output in every run; VFG settles in 2.0 to 2.1 us at ss_hot.

## Not met

- PBC settles in 2.6 to 2.7 us at ss_hot against about 2.5 us. Its 4 uA branch slews the 3 pF bench load.
- Supply 25.6 to 26.0 uA against about 25 uA; the VT0 branch rose by 1 uA with IB.
- The bias block's noise at OUT was not simulated. No .noise of the lines was run, and the filter corners (near 1 MHz) were chosen from start-up, not from a noise budget.
- VREF decoupling: the kick with nine pixels stepping was not rerun.
- Not run: tt and ff_hot start-up with the final filters, mismatch, crossed corners.
