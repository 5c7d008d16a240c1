gm/ID tables: sg13_lv_nmos and sg13_lv_pmos at {{ corner }} ({{ process }}, {{ vdd }} V, {{ temp }} C)
.lib {{ models }}/cornerMOSlv.lib mos_{{ process }}
.temp {{ temp }}
.options num_threads=1

* the pmos sees the nmos biases mirrored, so one sweep serves both
vgs g 0 0
vds d 0 0
vsb sb 0 0
ebn bn 0 sb 0 -1
egp gp 0 g 0 -1
edp dp 0 d 0 -1
XMN d g 0 bn sg13_lv_nmos w={{ w_ref_um }}u l={{ lengths_um[0] }}u ng=1
XMP dp gp 0 sb sg13_lv_pmos w={{ w_ref_um }}u l={{ lengths_um[0] }}u ng=1

.control
set filetype=binary
save v(g) v(d){% for device in devices %}{% for opvar in opvars %} @n.{{ device.instance }}[{{ opvar }}]{% endfor %}{% endfor %}

foreach length{% for length in lengths_um %} {{ length }}e-6{% endfor %}

{%- for device in devices %}
  alter @n.{{ device.instance }}[l] = $length
{%- endfor %}
  foreach vsb{% for vsb in vsbs_v %} {{ vsb }}{% endfor %}

    alter vsb dc = $vsb
    dc vgs 0 {{ vdd }} {{ vgs_step_v }} vds 0 {{ vdd }} {{ vds_step_v }}
    write sweep_l{$length}_vsb{$vsb}.raw
    destroy all
  end
end
echo "gmid: done"
.endc
.end
