* one_cell: one M1 cell at its operating point, Y parameters at 2.44 GHz

* layout/one_cell.py puts the corner, the bias, the cell's size and pl ahead of this
XM d g s b sg13_lv_nmos w={cell_w} l={cell_l} ng={cell_ng} rfmode=1 pre_layout={pl}
+ as={cell_as} ad={cell_ad} ps={cell_ps} pd={cell_pd}
Vg g 0 dc {vgs+vsb} ac 0
Vd d 0 dc {vds+vsb} ac 0
Vs s 0 dc {vsb} ac 0
Vb b 0 dc 0 ac 0

.control
op
let id_a = -i(vd)
echo "id_a = $&id_a"

* Drive one terminal at a time; the current into terminal j is -i(vj)
foreach k g d s b
  alter v$k acmag = 1
  ac lin 1 2.44e9 2.44e9
  foreach j g d s b
    let yr = real(-i(v$j))
    let yi = imag(-i(v$j))
    echo "Y $j $k $&yr $&yi"
  end
  destroy
  alter v$k acmag = 0
end
.endc
.end
