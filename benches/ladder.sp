tap_ladder division error over the magnitude codes

* OPTIONS
.option reltol=1e-6

* PARAMETERS
.param vref=1.0 ib=4.5u

* SUPPLIES
Vdd vdd 0 {vdd}
Vref ref 0 {vref}

* FORCE
* A tap input device at IB sets VT0, and SUM and DUMP follow it at each corner.
Xreplica vdd ref vt0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Ireplica vt0 0 {ib}
Esum sum_level 0 vt0 0 1
Edump dump_level 0 vt0 0 1

* DUT
* One ladder for each input current and code, so that one operating point serves them all
.include ../cells/tap_ladder.spice

* INPUT 6U
Ipos0 0 in_pos0 6u
Vsum_pos0 sum_pos0 sum_level 0
Vdump_pos0 dump_pos0 dump_level 0
Xpos0 vdd 0 0 0 0 in_pos0 sum_pos0 dump_pos0 tap_ladder
Ipos1 0 in_pos1 6u
Vsum_pos1 sum_pos1 sum_level 0
Vdump_pos1 dump_pos1 dump_level 0
Xpos1 vdd 0 vdd 0 0 in_pos1 sum_pos1 dump_pos1 tap_ladder
Ipos2 0 in_pos2 6u
Vsum_pos2 sum_pos2 sum_level 0
Vdump_pos2 dump_pos2 dump_level 0
Xpos2 vdd 0 0 vdd 0 in_pos2 sum_pos2 dump_pos2 tap_ladder
Ipos3 0 in_pos3 6u
Vsum_pos3 sum_pos3 sum_level 0
Vdump_pos3 dump_pos3 dump_level 0
Xpos3 vdd 0 vdd vdd 0 in_pos3 sum_pos3 dump_pos3 tap_ladder
Ipos4 0 in_pos4 6u
Vsum_pos4 sum_pos4 sum_level 0
Vdump_pos4 dump_pos4 dump_level 0
Xpos4 vdd 0 0 0 vdd in_pos4 sum_pos4 dump_pos4 tap_ladder
Ipos5 0 in_pos5 6u
Vsum_pos5 sum_pos5 sum_level 0
Vdump_pos5 dump_pos5 dump_level 0
Xpos5 vdd 0 vdd 0 vdd in_pos5 sum_pos5 dump_pos5 tap_ladder
Ipos6 0 in_pos6 6u
Vsum_pos6 sum_pos6 sum_level 0
Vdump_pos6 dump_pos6 dump_level 0
Xpos6 vdd 0 0 vdd vdd in_pos6 sum_pos6 dump_pos6 tap_ladder
Ipos7 0 in_pos7 6u
Vsum_pos7 sum_pos7 sum_level 0
Vdump_pos7 dump_pos7 dump_level 0
Xpos7 vdd 0 vdd vdd vdd in_pos7 sum_pos7 dump_pos7 tap_ladder

* INPUT 0.1U
Ismall0 0 in_small0 0.1u
Vsum_small0 sum_small0 sum_level 0
Vdump_small0 dump_small0 dump_level 0
Xsmall0 vdd 0 0 0 0 in_small0 sum_small0 dump_small0 tap_ladder
Ismall1 0 in_small1 0.1u
Vsum_small1 sum_small1 sum_level 0
Vdump_small1 dump_small1 dump_level 0
Xsmall1 vdd 0 vdd 0 0 in_small1 sum_small1 dump_small1 tap_ladder
Ismall2 0 in_small2 0.1u
Vsum_small2 sum_small2 sum_level 0
Vdump_small2 dump_small2 dump_level 0
Xsmall2 vdd 0 0 vdd 0 in_small2 sum_small2 dump_small2 tap_ladder
Ismall3 0 in_small3 0.1u
Vsum_small3 sum_small3 sum_level 0
Vdump_small3 dump_small3 dump_level 0
Xsmall3 vdd 0 vdd vdd 0 in_small3 sum_small3 dump_small3 tap_ladder
Ismall4 0 in_small4 0.1u
Vsum_small4 sum_small4 sum_level 0
Vdump_small4 dump_small4 dump_level 0
Xsmall4 vdd 0 0 0 vdd in_small4 sum_small4 dump_small4 tap_ladder
Ismall5 0 in_small5 0.1u
Vsum_small5 sum_small5 sum_level 0
Vdump_small5 dump_small5 dump_level 0
Xsmall5 vdd 0 vdd 0 vdd in_small5 sum_small5 dump_small5 tap_ladder
Ismall6 0 in_small6 0.1u
Vsum_small6 sum_small6 sum_level 0
Vdump_small6 dump_small6 dump_level 0
Xsmall6 vdd 0 0 vdd vdd in_small6 sum_small6 dump_small6 tap_ladder
Ismall7 0 in_small7 0.1u
Vsum_small7 sum_small7 sum_level 0
Vdump_small7 dump_small7 dump_level 0
Xsmall7 vdd 0 vdd vdd vdd in_small7 sum_small7 dump_small7 tap_ladder

* INPUT -6U
Ineg0 0 in_neg0 -6u
Vsum_neg0 sum_neg0 sum_level 0
Vdump_neg0 dump_neg0 dump_level 0
Xneg0 vdd 0 0 0 0 in_neg0 sum_neg0 dump_neg0 tap_ladder
Ineg1 0 in_neg1 -6u
Vsum_neg1 sum_neg1 sum_level 0
Vdump_neg1 dump_neg1 dump_level 0
Xneg1 vdd 0 vdd 0 0 in_neg1 sum_neg1 dump_neg1 tap_ladder
Ineg2 0 in_neg2 -6u
Vsum_neg2 sum_neg2 sum_level 0
Vdump_neg2 dump_neg2 dump_level 0
Xneg2 vdd 0 0 vdd 0 in_neg2 sum_neg2 dump_neg2 tap_ladder
Ineg3 0 in_neg3 -6u
Vsum_neg3 sum_neg3 sum_level 0
Vdump_neg3 dump_neg3 dump_level 0
Xneg3 vdd 0 vdd vdd 0 in_neg3 sum_neg3 dump_neg3 tap_ladder
Ineg4 0 in_neg4 -6u
Vsum_neg4 sum_neg4 sum_level 0
Vdump_neg4 dump_neg4 dump_level 0
Xneg4 vdd 0 0 0 vdd in_neg4 sum_neg4 dump_neg4 tap_ladder
Ineg5 0 in_neg5 -6u
Vsum_neg5 sum_neg5 sum_level 0
Vdump_neg5 dump_neg5 dump_level 0
Xneg5 vdd 0 vdd 0 vdd in_neg5 sum_neg5 dump_neg5 tap_ladder
Ineg6 0 in_neg6 -6u
Vsum_neg6 sum_neg6 sum_level 0
Vdump_neg6 dump_neg6 dump_level 0
Xneg6 vdd 0 0 vdd vdd in_neg6 sum_neg6 dump_neg6 tap_ladder
Ineg7 0 in_neg7 -6u
Vsum_neg7 sum_neg7 sum_level 0
Vdump_neg7 dump_neg7 dump_level 0
Xneg7 vdd 0 vdd vdd vdd in_neg7 sum_neg7 dump_neg7 tap_ladder

.control
set num_threads=1
op

* WORST ERROR
* I(SUM)/I(IN) - m/8 for every code, in percent of the code 7 output
let worst = 0
foreach input pos small neg
  let worst_input = 0
  foreach code 0 1 2 3 4 5 6 7
    let ratio = i(Vsum_{$input}{$code}) / @I{$input}{$code}[dc]
    let error = abs(100 * (ratio - $code / 8) / (7 / 8))
    if error > worst_input
      let worst_input = error
    end
  end
  echo "ladder_error_{$input}_pct = $&worst_input"
  if worst_input > worst
    let worst = worst_input
  end
end
let level = v(vt0)
echo "vt0_v = $&level"
echo "ladder_error_pct = $&worst"
.endc

.end
