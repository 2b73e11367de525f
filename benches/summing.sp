vibkernelmac summing node: SUM input resistance against the nine ladders' output resistance

* OPTIONS
.option method=gear

* DUT
.include ../cells/bias.spice
.include ../cells/tap_vi.spice
.include ../cells/tap_ladder.spice
.include ../cells/sum_stage.spice
.include ../cells/vibkernelmac.spice
.include parts/testbench.spice
.include parts/element.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vpixel_supply pixel_supply 0 {vdd}

* STIMULUS
.include parts/pixels.spice
.include parts/bias_current.spice
.include parts/static.spice
Vpixel_step pixel_step 0 0

* PROBE
* 1 A of AC into SUM reads the node's impedance, the FVF in parallel with the ladders.
Iprobe 0 xdut.sum dc 0 ac 1

* LADDERS ALONE
* The taps and ladders again, in the same state, with SUM and DUMP held by sources at the
* element's own levels; the AC current of the SUM source gives the ladders' output resistance.
Xcopy_bias vdd 0 ibias_copy vref pb_copy pbc_copy nb_copy nbc_copy vfg_copy bias
Ibias_copy vdd ibias_copy 10u
Xcopy_tap1 vdd 0 vref vin1 sgn1 itap1 pb_copy pbc_copy nb_copy nbc_copy tap_vi
Xcopy_tap2 vdd 0 vref vin2 sgn2 itap2 pb_copy pbc_copy nb_copy nbc_copy tap_vi
Xcopy_tap3 vdd 0 vref vin3 sgn3 itap3 pb_copy pbc_copy nb_copy nbc_copy tap_vi
Xcopy_tap4 vdd 0 vref vin4 sgn4 itap4 pb_copy pbc_copy nb_copy nbc_copy tap_vi
Xcopy_tap5 vdd 0 vref vin5 sgn5 itap5 pb_copy pbc_copy nb_copy nbc_copy tap_vi
Xcopy_tap6 vdd 0 vref vin6 sgn6 itap6 pb_copy pbc_copy nb_copy nbc_copy tap_vi
Xcopy_tap7 vdd 0 vref vin7 sgn7 itap7 pb_copy pbc_copy nb_copy nbc_copy tap_vi
Xcopy_tap8 vdd 0 vref vin8 sgn8 itap8 pb_copy pbc_copy nb_copy nbc_copy tap_vi
Xcopy_tap9 vdd 0 vref vin9 sgn9 itap9 pb_copy pbc_copy nb_copy nbc_copy tap_vi
Xcopy_ladder1 vdd 0 mag1_0 mag1_1 mag1_2 itap1 sum_copy dump_copy tap_ladder
Xcopy_ladder2 vdd 0 mag2_0 mag2_1 mag2_2 itap2 sum_copy dump_copy tap_ladder
Xcopy_ladder3 vdd 0 mag3_0 mag3_1 mag3_2 itap3 sum_copy dump_copy tap_ladder
Xcopy_ladder4 vdd 0 mag4_0 mag4_1 mag4_2 itap4 sum_copy dump_copy tap_ladder
Xcopy_ladder5 vdd 0 mag5_0 mag5_1 mag5_2 itap5 sum_copy dump_copy tap_ladder
Xcopy_ladder6 vdd 0 mag6_0 mag6_1 mag6_2 itap6 sum_copy dump_copy tap_ladder
Xcopy_ladder7 vdd 0 mag7_0 mag7_1 mag7_2 itap7 sum_copy dump_copy tap_ladder
Xcopy_ladder8 vdd 0 mag8_0 mag8_1 mag8_2 itap8 sum_copy dump_copy tap_ladder
Xcopy_ladder9 vdd 0 mag9_0 mag9_1 mag9_2 itap9 sum_copy dump_copy tap_ladder
Vsum_copy sum_copy 0 dc 0.4 ac 1
Vdump_copy dump_copy 0 dc 0.4

.control
set num_threads=1
set ratio_worst = 1e30
set rin_worst = 0
set rladder_worst = 0

* states: 1 zero, 2 +FS, 3 -FS with every code +1; 4 and 5 the centre tap alone at +FS and -FS
foreach state 1 2 3 4 5
  if $state = 1
    alterparam dv_all = 0
  end
  if $state = 2
    alterparam dv_all = 0.2
  end
  if $state = 3
    alterparam dv_all = -0.2
  end
  if $state = 4
    alterparam dv_all = 0.2
    alterparam w_all = 0
    alterparam w5 = 7
  end
  if $state = 5
    alterparam dv_all = -0.2
  end
  reset
  op
  let sum_level = v(xdut.sum)
  let dump_level = v(xdut.dump)
  alter vsum_copy dc = $&sum_level
  alter vdump_copy dc = $&dump_level
  set sum_text = "$&sum_level"
  set dump_text = "$&dump_level"
  ac lin 1 1 1
  let z_node = abs(v(xdut.sum))
  let r_ladder = 1 / abs(i(vsum_copy))
  let r_in = 1 / (1 / z_node - 1 / r_ladder)
  let ratio = r_ladder / r_in
  echo "state $state: SUM $sum_text V, DUMP $dump_text V, rin $&r_in Ohm, ladders $&r_ladder Ohm, ratio $&ratio"
  if ratio < $ratio_worst
    set ratio_worst = "$&ratio"
    set rin_worst = "$&r_in"
    set rladder_worst = "$&r_ladder"
  end
end

echo "rin_ohm = $rin_worst"
echo "rladder_ohm = $rladder_worst"
echo "rin_ratio = $ratio_worst"
.endc
.end
