# tap_vi

The tap turns one pixel voltage into a signed current for its ladder. Transmission gates driven by SGN and the cell's own inverter route VIN and VREF to the two input gates (VA, VB): SGN low puts VIN on the B gate and VREF on the A gate, so that a positive weight sinks current from the ladder into the inverting summing stage. Each gate drives an nfet_01v8_lvt W=5 L=2, the same device as the bias block's VT0 replica, and RDEG (nine res_high_po units W=0.69 L=13.14) joins the two sources SA and SB. Each input device is fed from the top by IB = 4.5 uA. A local loop holds its current at IB: the drain drives a wide lvt level-shift follower whose source is the tail gate, so the source follows the gate with slope 1/n and the signal current i = (VA - VB)/(n RDEG) flows in RDEG. The tails carry IB - i and IB + i.

Each tail gate also drives a copy of the same size. Copy A sinks IB - i from IOUT. Copy B, held near VT0 by an lvt cascode with its gate on VREF, feeds a PMOS mirror that sources IB + i into IOUT, so IOUT carries 2i.

- Top sources. Each half is three pfet_01v8 W=4 L=4 units, each with its own res_high_po (W=0.69 L=120, about 0.1 V at 1.5 uA), gated from a local reference. The reference is one pfet unit over a res_high_po W=0.69 L=126, pulled by one cascoded NB unit and a half unit (two NB units in series), so it runs at 1.46 uA, close to the 1.5 uA of a top unit. Its noise and mismatch reach both halves alike and cancel at IOUT. There is no room for a cascode above DA at ss_cold, so the resistor gives the output resistance. PB and PBC are not used by the tap, and the ports stay.
- Tails and copies are nfet_01v8 W=16 L=1, each over a res_high_po W=0.69 L=16.4 (1.25 RDEG units, about 38 mV at IB). The section Local loops gives the reasons.
- Level shifts are lvt W=20 L=0.5 on three NB units. The wide follower lowers DA by about 70 mV, which the degenerated top sources need at ss_cold.
- The loops are compensated by an nfet_01v8 W=4 L=5 MOS capacitor on each input drain through a res_high_po W=0.69 L=20.
- PMOS mirror. The mirror gate PG is driven by an lvt follower from the mirror's input drain MD, so the copy-B cascode works into MD near 1 V while PG falls to 0.17 V at ss_cold. Both mirror pfets have a cascode gated by PG, and MD carries no capacitor (section PMOS mirror).

## Ports

| Pin | Level | Notes |
|---|---|---|
| VDD, VSS | 1.71 to 1.89 V | |
| VREF | 1.0 V | gate loads only (input pair through the swap, copy-B cascode) |
| VIN | VREF +- 200 mV | gate load only through the swap |
| SGN | 0 or VDD | high makes the weight negative |
| IOUT | VT0 - 0.15 to VT0 + 0.35 V | sinks 2 (VIN - VREF)/(n RDEG) while SGN is low |
| PB, PBC | bias bus | not used |
| NB | bias bus | reference sinks (1.5 units), level-shift sinks (3 units each), mirror follower sink (3 units) |
| NBC | bias bus | cascodes of the reference sinks |

## Budget

The targets are those of the architecture's tap_vi row and the element's settling budget. Every figure is from the schematic with estimated wire loads (build/tapfinal, the final cell, every block bench at the five corners and tap_vi_step, tap_vi_step_neg, tap_vi_loop and tap_vi_mirror_loop at the three crossed corners).

| Row | Target | Measured (worst corner) | Bench | Status |
|---|---|---|---|---|
| supply at tt | at most 30 uA | 28.8 uA (28.9 at ff_cold) | tap_vi_dc | met |
| full-scale settling to 0.5%, ss_hot | 18 ns | 32.2 / 29.4 ns with SGN low, 29.1 / 32.6 ns with SGN high | tap_vi_step, tap_vi_step_neg | missed |
| full-scale settling to 0.5%, every corner | | 21.2 to 35.1 ns | same, eight corners | |
| small steps at the ends, to 0.5% | 25 ns | 28 to 38.5 ns at ss_hot, 50.1 ns at ff_hot_lowv | same | missed |
| A/B skew | within 2 ns | -0.36 to 1.94 ns with SGN low, 2.68 to 4.99 ns with SGN high | same | missed with SGN high |
| local loops (Tian) | 50 deg at five corners, 45 at the crossed ones | 64.2 deg at worst (ff_hot), 60.1 at ss_lowrc | tap_vi_loop | met |
| mirror loop (Tian) | same | 52.8 deg at worst (ff_hot), 53.0 at ff_hot_lowv | tap_vi_mirror_loop | met |
| linearity error | at most 1.07% | 0.84% (ss_cold, SGN high) | tap_vi_dc | met |
| output noise at 1 MHz, ss_hot | 3.4 pA/rtHz | 3.18 pA/rtHz | tap_vi_noise | met |
| integrated output noise, ss_hot | not above the second build's 19.63 nA | 20.3 nA | tap_vi_noise | 3% over |
| input-referred offset sigma | not above the second build's 4.0 mV | 4.43 mV (40 seeds) | tap_vi_dc --mismatch | 11% over |

## Results

tap_vi_dc and tap_vi_noise hold IOUT at the VT0 of an lvt replica at 4.5 uA, and the _lo and _hi rows hold it at VT0 - 0.15 V and VT0 + 0.15 V. tap_vi_step loads IOUT with a ladder stand-in of 50 kOhm to VT0 and 20 fF, with SGN low (VIN on the B gate); tap_vi_step_neg is the same step with SGN high. Settling is the time to stay within 0.5% of the step, and skew is the B half's half-swing crossing at IOUT (mirror output) after the A half's (copy A). The bias bus is made by ideal-current-fed unit devices, with the NB master cascoded by NBC as in the bias block.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_hot_lowv | ss_lowrc | ff_highrc | Bench |
|---|---|---|---|---|---|---|---|---|---|
| settle ns rise / fall, SGN low | 28.4 / 26.1 | 25.2 / 24.5 | 32.2 / 29.4 | 25.6 / 24.7 | 33.0 / 29.9 | 33.2 / 30.2 | 21.2 / 32.2 | 29.4 / 28.4 | tap_vi_step |
| settle ns rise / fall, SGN high | 25.5 / 29.1 | 22.2 / 28.0 | 29.1 / 32.6 | 24.2 / 26.1 | 31.1 / 32.3 | 31.6 / 32.4 | 35.1 / 24.1 | 27.4 / 30.6 | tap_vi_step_neg |
| overshoot %, worst | 0.03 | 0.10 | 0.02 | 0.02 | 0.02 | 0.02 | 7.22 | 0.01 | both |
| small steps ns mid / top / bottom, SGN low | 24 / 35 / 37 | 24 / 29 / 32 | 29 / 35 / 38 | 20 / 43 / 41 | 22 / 50 / 49 | 23 / 50 / 49 | 30 / 48 / 43 | 27 / 31 / 33 | tap_vi_step |
| small steps ns mid / top / bottom, SGN high | 24 / 38 / 35 | 25 / 34 / 28 | 28 / 39 / 35 | 20 / 42 / 42 | 22 / 50 / 48 | 22 / 50 / 49 | 30 / 46 / 44 | 27 / 33 / 31 | tap_vi_step_neg |
| skew ns rise / fall, SGN low | 0.01 / 0.92 | 0.02 / -0.17 | -0.09 / 0.66 | 0.00 / 1.22 | -0.36 / 1.87 | -0.34 / 1.94 | -0.25 / 0.22 | 0.33 / 0.79 | tap_vi_step |
| skew ns rise / fall, SGN high | 4.19 / 3.53 | 3.94 / 4.11 | 4.99 / 4.46 | 3.66 / 2.68 | 4.67 / 2.70 | 4.75 / 2.72 | 3.57 / 3.14 | 3.99 / 3.83 | tap_vi_step_neg |
| mirror delay ns rise / fall, SGN low | 2.16 / 3.04 | 2.19 / 2.57 | 2.52 / 3.21 | 1.88 / 3.00 | 2.14 / 3.13 | | | | tap_vi_step |
| local loops, worst Tian margin (deg) | 67.2 | 65.6 | 66.5 | 66.2 | 64.2 | 64.1 | 60.1 | 72.8 | tap_vi_loop |
| local loops, unity gain at rest (MHz) | 29.2 | 29.2 | 25.3 | 33.2 | 27.4 | | | | tap_vi_loop |
| mirror loop, worst Tian margin (deg) | 60.6 | 69.1 | 66.5 | 53.6 | 52.8 | 53.0 | 54.8 | 68.2 | tap_vi_mirror_loop |
| gm_us | 28.5 | 25.9 | 24.6 | 33.5 | 31.8 | | | | tap_vi_dc |
| lin_err_pct, SGN low / high | 0.33 / 0.40 | 0.77 / 0.84 | 0.54 / 0.63 | 0.18 / 0.28 | 0.15 / 0.27 | | | | tap_vi_dc |
| offset_na at VT0 / _lo / _hi | -2.4 / -55.0 / 68.1 | -9.2 / -63.2 / 69.7 | -3.4 / -51.2 / 64.3 | 0.4 / -59.4 / 76.5 | 4.8 / -47.2 / 70.5 | | | | tap_vi_dc |
| idd_ua | 28.8 | 28.7 | 28.6 | 28.9 | 28.8 | | | | tap_vi_dc |
| out_noise_pa_rthz at 1 MHz | 3.16 | 2.93 | 3.18 | 3.15 | 3.54 | | | | tap_vi_noise |
| out_noise_pa_rms, 1 kHz to 50 MHz | 20200 | 18600 | 20300 | 19900 | 22900 | | | | tap_vi_noise |

The overshoot of 7.2% at ss_lowrc is the rising step with SGN high, where the fullest tail's loop is at its lowest margin (60.1 degrees) and the tail gate slews on its sink.

## Local loops

Each loop runs from the input drain (DA) through the level-shift follower to the tail gate (GA) and back through the tail into the source node. The drain capacitor C_D makes DA the dominant pole, so the loop crosses over near gm_t / (2 pi C_D), where gm_t = gm / (1 + gm R_S) is the degenerated tail's transconductance. The tail-gate pole, the follower's gm over the gates of the tail and its copy, must stay above that crossing. The second build's W=16 L=2 tails and copies put about 0.31 pF on the tail gate (155 fF each at ss_hot, 4.5 uA), which bounded the loop at 20 to 27 MHz behind a W=7 L=5 drain capacitor, so the full-scale step took 40 to 55 ns. At the same W/L, L=1 has the same Vdsat and a quarter of the gate area (73 fF each), which lets the drain capacitor shrink to W=4 and the tail gates slew four times faster on the 3 uA sinks.

The smaller gates cost match and noise, which the source resistors take back in part. We compared tail sizes on the tap alone, each with the drain capacitor and zero resistor retuned at ss_hot (build/lead, trial copies of the cell run with `python3 tools/blockrun.py` on copies of tap_vi_step, tap_vi_dc and tap_vi_noise that include the trial cell; the element's settling with `signoff sim signoff/vibkernelmac.toml settling --corner ss_hot`, ladders and stage extracted, stage lead at W=L=28). All had the PMOS mirror of this build, except the last row.

| Tails and copies | Source resistor | C_D, zero | Settle ss_hot, SGN low / high (ns) | lin_err ss_cold (%) | Noise ss_hot (pA/rtHz, nA rms) | Element settling ss_hot (ns) |
|---|---|---|---|---|---|---|
| W=16 L=2 (second build) | 1 unit | W=7, L=20 | 45.8 / 47.6 | 0.95 | 3.23, 20.1 | 74.6 (second build's mirror) |
| W=8 L=1 | 1 unit | W=3, L=10 | 23.7 / 23.0 | 1.23 | 3.46, 22.0 | 60.4 |
| W=16 L=1 | 1 unit | W=4, L=20 | 27.5 / 28.9 | 0.72 | 3.30, 21.5 | 59.4 |
| W=16 L=1 (kept) | 1.25 units | W=4, L=20 | 32.2 / 32.6 | 0.84 | 3.18, 20.3 | not run at W=L=28 |
| W=16 L=1 | 1.5 units | W=4, L=20 | 36.3 / 36.3 | 1.07 | 3.08, 19.3 | not run |
| W=36 L=0.75, two fingers, four sink units (second build's mirror) | 1.6 units | W=3, L=40 | 35.5 / 39.4 | 0.90 | 2.97, 18.8 | 62.9 |

W=8 L=1 is fastest but misses the linearity at ss_cold and the noise density, and its tail and copy match twice as badly as L=2 (the element's offset row read 6.77 mV against 5.96 mV on the same 30 schematic samples). With the tails settled in about 20 ns, the element's figure is set by the summing stage rather than by the tap (doc/notes/element.md), so we kept the middle value, whose noise adds 24 uV less to the element at ff_hot than one unit of source resistance.

The drain capacitor was set at ss_hot on W=16 L=1 tails with one unit of source resistance: W=3 overshot 2 to 9% on the full-scale step, W=5 settled 13 ns later, and a zero resistor of L=10 overshot 1.3 to 1.7% where L=20 stayed under 0.2%. Capacitors of 8 to 40 fF from each input gate to the other half's drain (VA to DB, VB to DA) move the skew from the SGN high case to the SGN low case without shrinking it (8 fF: 0.87 / 2.16 ns with SGN low, 3.93 / 3.11 ns with SGN high at ss_hot) and cost 1 to 3 ns of settling, so they were left out.

## Offset

Forty mismatch runs of tap_vi_dc at tt (`--mismatch`, seeds 1 to 40, build/tapfinal) give an offset at IOUT = VT0 with an RMS of 4.43 mV referred to the input (mean -0.08 mV, largest 10.6 mV), against 3.94 mV for the same seeds with W=16 L=2 tails. The per-device table was not rebuilt. It gave the tails and copies 1.07 mV each at 32 um2; scaled by the root of the area and by the lower gm of the more degenerated device, each reads about 1.4 mV at 16 um2, and the total about 4.3 mV, against the 4.43 mV measured. The input pair (1.74 mV each) and the mirror pfets (1.07 mV each) are unchanged. The systematic offset is 0.1 mV at tt and 0.35 mV at ss_cold (offset_na over gm_us).

## Headroom

tap_vi_headroom reads each device's Vds over its Vdsat at VIN = 0.8, 1.0 and 1.2 V with IOUT at VT0. At ss_cold the least margins are 43 mV in tail B at VIN = 0.8 V (1.25 units of source resistance against 1 before) and 52 mV in the mirror follower's sink (PG at 0.17 V), and at ff_hot 48 mV in the reference sink. The reference cascode sits 3 mV inside its Vdsat at ss_cold, as in the second build, because the reference gate RG falls to 0.30 V there; its NB unit keeps its margin, so IB holds at 4.47 uA.

## PMOS mirror


The mirror sources copy B's current IB + i into IOUT. Copy B's drain YB is held near VT0 by the lvt cascode XCCB (gate on VREF), whose drain is the mirror's input node MD. An lvt follower XMF copies MD down to the mirror gate PG, so MD sits 0.71 to 1.45 V above VSS (enough for XCCB) while PG falls to 0.17 V at ss_cold, VIN = 0.8 V, where the mirror carries its largest current.

```
           VDD            VDD           VDD
            |              |             |
          XRMI           XRMO           XMF lvt W=16 L=0.15
            | MSI          | MSO         |
  PG --| XMIN     PG --| XMOUT     MD --+-- PG
            | MXI          | MXO         |
  PG --| XMINC    PG --| XMOUTC        XMFI, 3 NB units
            |              |             |
            MD            IOUT          VSS
            |
 VREF --| XCCB lvt W=2 L=0.5
            | YB
   GB --| XCPB (copy B)
```

| Device | Size | Reason |
|---|---|---|
| XMIN, XMOUT | pfet_01v8 W=16 L=0.5 | 8 um2 each for matching; W/L = 32 keeps Vsg low, which leaves room for the resistor |
| XRMI, XRMO | res_high_po W=0.69 L=90 | about 42 kOhm, 0.19 V at IB; L=105 took the follower sink out of saturation at ss_cold |
| XMINC, XMOUTC | pfet_01v8 W=16 L=0.18, gates on PG | both pfets work at Vsg(XMIN) - Vsg(cascode), whatever the levels of MD and IOUT |
| XMF | nfet_01v8_lvt W=16 L=0.15 | a low Vgs keeps MD below the input cascode's source at ff_hot, VIN = 1.2 V |
| XMFI | three NB units, 3 uA | at 2 uA PG slews and a rising mirror current lags 1 ns more than a falling one |
| XCCB | nfet_01v8_lvt W=2 L=0.5 | centres the systematic offset over the corners |

Each mirror pfet is degenerated to gm_eff = gm/(1 + gm R), about 15 uS at tt (14.8 nA per mV of threshold at IOUT, gm R about 3). The loop from MD through the follower to PG and back through the input pfet and its cascode integrates the error current on MD, so it crosses unity near gm_eff/(2 pi C_MD), where C_MD is only the drains on MD and the follower's gate. The PG pole, the follower's gm + gmb over the gate capacitance, must stay above that crossing. The mirror's delay is about one over the crossing's angular frequency. The earlier cell held the crossing down with a 50 fF MIM on MD and lost 8 ns in the mirror at ss_hot. The longer resistors now lower gm_eff instead, and the bootstrapped gates of the degenerated pfets keep C_PG small, so the loop runs near 100 MHz without the capacitor. Because both cascodes follow PG, the input pfet no longer works at a different Vsd from the output pfet, which set the old cell's systematic offset (-24.6 nA at ss_cold, +11.1 nA at ff_hot).

The mirror's figures on the final cell are in the Results table (mirror delay, mirror loop margin). With W=16 L=2 tails it read a delay of 2.2 to 2.9 ns and 52.8 to 86.5 degrees over the five corners on the same benches. In the element, tools/tian.py reads the mirror loop of the centre tap at 61.2 to 77.6 degrees at tt with the final cell, and with W=8 L=1 tails 54.1 to 75.1 degrees at ff_cold and 63.5 to 79.0 at ss_hot (schematic). The local loops read 67.2 to 77.2 degrees at tt (doc/tian.md). The mirror pfets' offset share is 1.07 mV each (14.8 nA/mV, 2.07 mV sigma).

## What is short or not run

- Full-scale settling. 21 to 35 ns to 0.5% over the eight corners against 18 ns at ss_hot. The loops cross over at 25 to 33 MHz at rest with 60 to 73 degrees, so the drain capacitor could shrink further only with a higher tail-gate pole, that is with more level-shift current, which the 30 uA supply does not leave (28.8 uA now, the mirror follower at 3 uA). W=3 drain capacitors overshoot.
- Small steps at the ends of the range. 28 to 50 ns against 25 ns: the starved tail (IB - i) has a third of the fullest tail's gm, and its loop crosses over at 16 MHz at ss_hot.
- Skew with SGN high. The driven half leads the other by about 2 ns and the mirror adds 2 to 3 ns, so the B half arrives 2.7 to 5.0 ns after the A half when VIN is on the A gate. With SGN low the two cancel (within 1.94 ns). A lead capacitor across the mirror output resistor (W=L=4 MIM) took the mirror to 1.1 to 1.4 ns but added 4% of integrated noise, and the element's noise is at its limit, so it was left out.
- Offset and integrated noise are 11% and 3% above the second build's, the price of the smaller tails.
- Not run: start-up of the local loops from a power ramp, tap_vi_dc, tap_vi_noise and tap_vi_headroom at the crossed corners, and the noise bench with the stand-in at 25 and 80 kOhm.
