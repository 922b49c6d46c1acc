* kolpak device table {{ device }} w={{ width }}u l={{ length }}u mos_{{ process }} {{ temp }} C, 0 to {{ vdd }} V
.lib {{ model_lib }} mos_{{ process }}
.temp {{ temp }}

vd d 0 0
vg g 0 0
xm d g 0 0 {{ device }} w={{ width }}u l={{ length }}u

.control
save i(vd) v(d) v(g) @n.xm.n{{ device }}[gm] @n.xm.n{{ device }}[gds]

* output grid, vds inner
dc vd 0 {{ stop }} {{ increment }} vg 0 {{ stop }} {{ increment }}
let n = length(v(d))
let vgs = {{ polarity }}*v(g)
let vds = {{ polarity }}*v(d)
let id = {{ -polarity }}*i(vd)
let gm = @n.xm.n{{ device }}[gm]
let gds = @n.xm.n{{ device }}[gds]
echo "grid_points = $&n"
let k = 0
while k < n
  let a = vgs[k]
  let b = vds[k]
  let c = id[k]
  let e = gm[k]
  let f = gds[k]
  echo "vgs_$&k = $&a"
  echo "vds_$&k = $&b"
  echo "id_$&k = $&c"
  echo "gm_$&k = $&e"
  echo "gds_$&k = $&f"
  let k = k + 1
end

* switch current at small vds
alter vd dc = {{ ron_bias }}
dc vg 0 {{ stop }} {{ increment }}
let m = length(v(g))
let ron_vgs = {{ polarity }}*v(g)
let ron_id = {{ -polarity }}*i(vd)
echo "ron_points = $&m"
let k = 0
while k < m
  let a = ron_vgs[k]
  let c = ron_id[k]
  echo "ron_vgs_$&k = $&a"
  echo "ron_id_$&k = $&c"
  let k = k + 1
end
.endc

.end
