wien_f0: f0 and swing of the Verilog-A model at one trim code
* f0_hz = periods / (t_last_s - t_first_s), from rising crossings of VCM = VDD/2 = 0.9 V.
* Crossings are counted from 100 us on. The output starts exactly on VCM when the bias current comes up,
* and a measure whose first point sits on its threshold finds no crossing at all in ngspice 45.

.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 0 10n 10n 4.98u 10u)
{% if fall is none -%}
ibias vdd ibias pwl(0 0 {{ "%.6g"|format(release) }} 0 {{ "%.6g"|format(release + 10e-9) }} {{ "%.6g"|format(bias) }})
{% else -%}
ibias vdd ibias pwl(0 0 {{ "%.6g"|format(release) }} 0 {{ "%.6g"|format(release + 10e-9) }} {{ "%.6g"|format(bias) }} {{ "%.6g"|format(fall) }} {{ "%.6g"|format(bias) }} {{ "%.6g"|format(fall + 10e-9) }} 0)
{% endif -%}
{% for bit in bits %}
vtrim{{ loop.index0 }} trim{{ loop.index0 }} 0 {{ "{vdd}" if bit else "0" }}
{%- endfor %}

nwien vdd vss clk ibias trim0 trim1 trim2 trim3 vout wien_model
.model wien_model wien f0_offset={{ f0_offset }}{% if trim_unit is not none %} trim_unit={{ "%.6g"|format(trim_unit) }}{% endif %}

.control
set num_threads=1
pre_osdi {{ osdi }}
tran 1u {{ stop }}
meas tran vout_max_v max v(vout)
meas tran vout_min_v min v(vout)
meas tran ibias_v find v(ibias) at={{ "%.6g"|format(release + 10e-6) }}
{% if fall is not none -%}
meas tran held_max_v max v(vout) from={{ "%.6g"|format(fall + 5e-6) }}
meas tran held_min_v min v(vout) from={{ "%.6g"|format(fall + 5e-6) }}
{% endif -%}
meas tran t_first_s when v(vout)=0.9 rise=1 td=100u
meas tran t_last_s when v(vout)=0.9 rise={{ periods + 1 }} td=100u
let f0_hz = {{ periods }} / (t_last_s - t_first_s)
echo "f0_hz = $&f0_hz"
.endc

.end
