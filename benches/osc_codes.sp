* Set the codes and control voltage of the point numbered index
alter vset_c3 dc = $level_c3[$index]
alter vset_c2 dc = $level_c2[$index]
alter vset_c1 dc = $level_c1[$index]
alter vset_c0 dc = $level_c0[$index]
alter vset_f2 dc = $level_f2[$index]
alter vset_f1 dc = $level_f1[$index]
alter vset_f0 dc = $level_f0[$index]
alter vset_b5 dc = $level_b5[$index]
alter vset_b4 dc = $level_b4[$index]
alter vset_b3 dc = $level_b3[$index]
alter vset_b2 dc = $level_b2[$index]
alter vset_b1 dc = $level_b1[$index]
alter vset_b0 dc = $level_b0[$index]
alter vset_ldo_en dc = $level_ldo_en[$index]
alter vtune dc = $vctrl[$index]
