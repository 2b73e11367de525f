vibkernelmac model: one ladder alone at every code, division, port conductances and noise

* MODELS AND CELLS
.include @HEADER@
.include @NETLIST@

* SUPPLIES
Vdd vdd 0 {vdd}

* DUT
* IN is fed by a current source, as by the tap; SUM and DUMP are held at the summing stage's
* idle levels, and Hsense reads the SUM current as a voltage.
Iin 0 in dc 0 ac 1
Vmag0 mag0 0 0
Vmag1 mag1 0 0
Vmag2 mag2 0 0
Xdut vdd 0 mag0 mag1 mag2 in sum dump tap_ladder
Vsum sum 0 @VSUM@
Vdump dump 0 @VDUMP@
Hsense sense 0 Vsum 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let level0 = $b0 * @VDD@
      let level1 = $b1 * @VDD@
      let level2 = $b2 * @VDD@
      alter vmag0 dc = $&level0
      alter vmag1 dc = $&level1
      alter vmag2 dc = $&level2
      alter vsum dc = @VSUM@
      alter vdump dc = @VDUMP@

      * division over the tap's current range
      dc iin -@IFS@ @IFS@ @ISWEEP@
      set file = "ladder_{$b2}{$b1}{$b0}.txt"
      wrdata $file i(vsum) i(vdump) v(in)

      * port conductances: SUM, then DUMP, moved by 10 mV
      op
      let isum0 = i(vsum)
      let idump0 = i(vdump)
      set isum0 = $&isum0
      set idump0 = $&idump0
      alter vsum dc = @VSUMHI@
      op
      let gss = (i(vsum) - $isum0)/0.01
      let gds = (i(vdump) - $idump0)/0.01
      set gss = $&gss
      set gds = $&gds
      alter vsum dc = @VSUM@
      alter vdump dc = @VDUMPHI@
      op
      let gsd = (i(vsum) - $isum0)/0.01
      let gdd = (i(vdump) - $idump0)/0.01
      echo "ports {$b2}{$b1}{$b0} gss = $gss gsd = $&gsd gds = $gds gdd = $&gdd"
      alter vdump dc = @VDUMP@

      * current noise into SUM
      noise v(sense) iin dec 20 1k 100meg
      setplot previous
      set file = "ladder_noise_{$b2}{$b1}{$b0}.txt"
      wrdata $file onoise_spectrum
      destroy all
    end
  end
end
.endc
.end
