logic: code_enable truth table, EN and the supply current at the 16 codes

.csparam vdd_v = {vdd}

xdut vdd 0 b0 b1 b2 b3 en code_enable
vdd vdd 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

.control
set num_threads=1

* worst levels over the codes, kept in the const plot
let en_low_max_v = 0
let en_high_min_v = vdd_v
let idd_max_na = 0

let code = 0
while code < 16
  let rest = code
  let bit = 0
  while bit < 4
    let level = (rest - 2 * floor(rest / 2)) * vdd_v
    let rest = floor(rest / 2)
    if bit = 0
      alter vb0 dc = $&level
    end
    if bit = 1
      alter vb1 dc = $&level
    end
    if bit = 2
      alter vb2 dc = $&level
    end
    if bit = 3
      alter vb3 dc = $&level
    end
    let bit = bit + 1
  end
  op
  let en_v = v(en)
  let idd_na = -i(vdd) * 1e9
  let number = code
  echo "en_v_c$&number = $&en_v"
  echo "idd_na_c$&number = $&idd_na"
  if code = 0
    let const.en_low_max_v = en_v
  else
    if en_v < en_high_min_v
      let const.en_high_min_v = en_v
    end
  end
  if idd_na > idd_max_na
    let const.idd_max_na = idd_na
  end
  destroy all
  let code = code + 1
end

echo "en_low_max_v = $&en_low_max_v"
echo "en_high_min_v = $&en_high_min_v"
echo "idd_max_na = $&idd_max_na"
.endc
.end
