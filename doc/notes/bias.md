# bias

The bias block makes the whole bias bus from the 10 uA IBIAS. IBIAS enters the cascode gate node of a wide-swing NMOS master and flows through RN (res_high_po, W=0.69 L=50, about 25 kOhm) to NB, which is the drain of the master's cascode. The drop across RN sets NBC above NB, so the master's bottom devices sit at about 0.22 V, the same drain level that NBC gives every consumer. The block needs no start-up circuit because IBIAS has no other path than RN and the master. NBC is taken from the IBIAS node through one res_high_po unit so that the pin sees no bus capacitance directly.

The PMOS master carries 2 uA pulled by two cascoded NB units at node PB, which is the drain of its own cascode. PBC comes from a separate branch, four diode-connected PB units lowered by RP (W=0.69 L=150) at 4 uA. The PBC branch is pulled by plain NB units because PBC falls to 0.17 V at ss_cold, where a cascoded sink would leave saturation. Its current only sets a cascode level.

VFG comes from a replica stack. Five cascoded PB units feed 5 uA into a diode-connected follower unit (nfet_01v8_lvt W=2 L=0.5) whose source is the node VT0. The node is pulled by 8.5 cascoded NB units, so the input replica (nfet_01v8_lvt W=5 L=2, gate on VREF, drain on VDD) carries the remaining 3.5 uA of a tap input device. VFG is then VT0 plus the follower's Vgs at 5 uA with its source at VT0.

Every mirror is built from separate unit devices. A single wide device copies the unit badly in this PDK. At tt an nfet_01v8 W=10 L=2 carries 1.30 times ten W=1 L=2 units at the same gate voltage, and a pfet_01v8 W=20 L=2 carries only 0.28 times ten W=2 L=2 units. Each consumer must therefore build a k-unit device as k separate unit devices.

## Ports

| Pin | Level (tt) | Notes |
|---|---|---|
| VDD, VSS | 1.71 to 1.89 V | |
| IBIAS | 0.94 V | 10 uA into the pin |
| VREF | 1.0 V | gate of the VT0 replica only |
| PB | 0.65 V | PB unit pfet_01v8 W=2 L=2 at 1 uA |
| PBC | 0.35 V | holds a PB unit's drain 0.30 V below VDD |
| NB | 0.70 V | NB unit nfet_01v8 W=1 L=2 at 1 uA |
| NBC | 0.94 V | holds an NB unit's drain at 0.22 V |
| VFG | 1.055 V | follower unit at 5 uA with its source at VT0 |

## Results

Bench benches/blocks/bias_op.sp, netlist: schematic. Each output carries 3 pF. IBIAS is an ideal 10 uA in parallel with 10 MOhm from VDD, so the pin current is about 10.09 uA, and unit errors are against a tenth of the measured pin current. The plain probe units have their drains at 0.4 V (NB) and VDD - 0.6 V (PB). The cascoded probes use an NBC cascode (W=1 L=1) or a PBC cascode (W=2 L=1). The VFG error is the source of a probe follower unit at 5 uA, its drain at 0.65 V, minus the source of a probe input device at 3.5 uA.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| NB (V) | 0.695 | 0.744 | 0.686 | 0.701 | 0.641 |
| NBC (V) | 0.938 | 1.010 | 0.967 | 0.907 | 0.859 |
| PB (V) | 0.645 | 0.478 | 0.622 | 0.684 | 0.829 |
| PBC (V) | 0.351 | 0.174 | 0.289 | 0.429 | 0.555 |
| VFG (V) | 1.055 | 1.062 | 1.064 | 1.047 | 1.049 |
| VT0 in the replica (V) | 0.395 | 0.356 | 0.399 | 0.393 | 0.437 |
| cascoded NB unit error (%) | +0.025 | +0.010 | +0.025 | +0.028 | +0.061 |
| cascoded PB unit error (%) | -0.019 | -0.069 | -0.023 | -0.010 | +0.069 |
| plain NB unit at 0.4 V drain (%) | +2.94 | +2.48 | +2.26 | +3.85 | +3.91 |
| plain PB unit at VDD - 0.6 V drain (%) | +1.23 | +1.07 | +1.01 | +1.50 | +1.56 |
| NB unit drain held by NBC (V) | 0.224 | 0.239 | 0.257 | 0.192 | 0.207 |
| PB unit drain below VDD held by PBC (V) | 0.300 | 0.303 | 0.335 | 0.266 | 0.290 |
| VFG - VT0 error (mV) | -4.5 | -4.2 | -4.5 | -4.5 | -5.1 |
| supply current with IBIAS (uA) | 24.8 | 24.5 | 24.7 | 24.9 | 24.9 |

The same bench runs the block at 1.71 and 1.89 V at each corner. At tt the cascoded unit errors stay within -0.05 to +0.03%, the NBC and PBC drain levels move by less than 9 mV, and VFG moves by 1.3 mV over that range. At every corner and supply the cascoded unit errors stay within 0.08%.

The plain probe units show that an uncascoded consumer at a different drain level than the master is 1 to 4% off, because a W=1 L=2 unit has an output resistance of only a few MOhm at 1 uA. The VFG error comes mostly from DIBL in the L=0.5 follower. The replica follower works at a Vds of 0.66 V and the probe at 0.26 V, about the Vds of an FVF follower whose shunt gate sits at 0.65 V.

Bench benches/blocks/bias_startup.sp, netlist: schematic, 3 pF on each output. The time runs from the end of the last ramp until the output stays within 1% of its final value. Every run ends on the same levels as the operating point.

| Worst output settling (us) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| supply and IBIAS together in 0.1 us | 1.70 | 1.91 | 1.96 | 1.45 | 1.43 |
| supply and IBIAS together in 10 us | 0.58 | 0.54 | 0.66 | 0.46 | 0.46 |
| IBIAS 1 us after the supply | 1.84 | 2.01 | 2.13 | 1.57 | 1.62 |

The worst output is PBC in every case. NB, NBC, PB and VFG settle within 1.3 us in every run. NB and NBC are slew-limited because IBIAS alone charges the 6 pF on those two nodes. PBC follows NB and then slews its 3 pF down at 4 uA.

## Not met

- Settling after power-up is 1.4 to 2.1 us for PBC against the target of about 1 us. The other outputs reach 1.3 us at worst (VFG, ss_hot, late IBIAS). Further levers are more current in the PBC branch or a smaller real load than the 3 pF of the bench.
- The supply current is 24.5 to 24.9 uA against the planned 20 uA. The extra comes from the separate 4 uA PBC branch. The VT0 replica (8.5 uA) and IBIAS (10 uA) are fixed by the block interfaces.
- VFG sits 4 to 5 mV low against a follower whose drain is at 0.65 V.

## Not run

- No .noise of the bus was run.
- No mismatch run was made on the bias block.
- The crossed corners outside CI were not run.
