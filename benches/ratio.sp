* Systematic ratio of the MDAC capacitor array

xcaps b1p b2p b3p b4p b1n b2n b3n b4n xp xn outp outn 0 mdac_caps

* summing nodes held at mid supply, where their currents are read
vxp xp 0 dc {vdd / 2}
vxn xn 0 dc {vdd / 2}

* bottom plates at mid supply, driven one at a time
vb1p b1p 0 dc {vdd / 2} ac 0
vb2p b2p 0 dc {vdd / 2} ac 0
vb3p b3p 0 dc {vdd / 2} ac 0
vb4p b4p 0 dc {vdd / 2} ac 0
voutp outp 0 dc {vdd / 2} ac 0
vb1n b1n 0 dc {vdd / 2} ac 0
vb2n b2n 0 dc {vdd / 2} ac 0
vb3n b3n 0 dc {vdd / 2} ac 0
vb4n b4n 0 dc {vdd / 2} ac 0
voutn outn 0 dc {vdd / 2} ac 0

.control
set failed = 0
set worst = 0

foreach side p n
  * read the feedback capacitor from the summing-node current, I = j 2 pi f C
  alter vout$side acmag = 1
  ac lin 1 1meg 1meg
  alter vout$side acmag = 0
  set feedback_plot = $curplot
  let cf = imag(i(vx$side)) / (2 * pi * 1meg) * 1e15
  echo "cf{$side}_ff = $&cf"
  if cf < 100
    echo "Error: feedback capacitor of side $side reads $&cf fF"
    set failed = 1
  end

  * compare each sampling capacitor with it
  foreach plate b1 b2 b3 b4
    alter v$plate$side acmag = 1
    ac lin 1 1meg 1meg
    alter v$plate$side acmag = 0
    let cs = imag(i(vx$side)) / (2 * pi * 1meg) * 1e15
    let error = abs(cs / {$feedback_plot}.cf - 1) * 1e6
    echo "c{$plate}{$side}_ff = $&cs"
    echo "error_{$plate}{$side}_ppm = $&error"
    if cs < 100
      echo "Error: sampling capacitor $plate$side reads $&cs fF"
      set failed = 1
    end
    if error > $worst
      set worst = "$&error"
    end
  end
  destroy all
end

if $failed > 0
  echo "Error: a capacitor read too low, so error_ppm is left out"
else
  echo "error_ppm = $worst"
end
rusage time
.endc

.end
