* {{ title }}
* {{ simulator }}
* .spiceinit: {{ spiceinit }}
{% for name, digest in hashes %}
* sha256 {{ name }} {{ digest }}
{% endfor %}
.include {{ model }}
.temp {{ temperature }}
.param vdd={{ vdd }}

{{ subcircuit }}
{% if draws %}

* THRESHOLD DRAWS
* the deck's own area law: sigma = sigma0 * sqrt(lmin * 1 fin / (l * nfin)), nfin summed over the fingers
.param sigma0={{ sigma0 }} lmin={{ lmin }}
{% for draw in draws %}
.param z_{{ draw.name }}={{ draw.z }} l_{{ draw.name }}={{ draw.length }} nfin_{{ draw.name }}={{ '{' }}{{ draw.nfins }}{{ '}' }}
.param mc_{{ draw.name }}={{ '{' }}z_{{ draw.name }}*sigma0*sqrt(lmin*1/(l_{{ draw.name }}*nfin_{{ draw.name }})){{ '}' }}
{% endfor %}
{% endif %}
xdut {{ nodes | join(' ') }} {{ cell }}{% for name, value in shifts %} {{ name }}={{ value }}{% endfor %}{% for draw in draws %} {{ draw.parameter }}={{ '{' }}mc_{{ draw.name }}{{ '}' }}{% endfor %}


* SUPPLIES AND SIDE INPUTS
vvdd VDD 0 {vdd}
vvss VSS 0 0
{% for pin, level in side %}
v{{ pin }} {{ pin }} 0 {{ '{vdd}' if level else '0' }}
{% endfor %}

* STIMULUS
* one input edge from the DC operating point, a straight ramp with 10 to 90 % in {{ slew_ps }} ps
.param t1={{ t1_ps }}p t2={{ t2_ps }}p ramp={{ ramp_ps }}p
vin {{ pin }} 0 pwl(0 {{ start_level }} {t1} {{ start_level }} {t1+ramp} {{ end_level }})
cload {{ output }} 0 {{ load_ff }}f

{% if gmin_stepping %}
* The direct Newton iteration settled this deck's operating point far off the rails, so gmin stepping finds it.
.option noopiter
{% endif %}
.tran {{ step_ps }}p {{ stop_ps }}p 0 {{ step_ps }}p

* INPUT {{ edge.input | upper }}, OUTPUT {{ edge.output | upper }}
.measure tran delay_{{ edge.output }} trig v({{ pin }}) val={vdd*{{ edge.input_mid }}} {{ edge.input }}=1 targ v({{ output }}) val={vdd*{{ edge.output_mid }}} {{ edge.output }}=1
.measure tran transition_{{ edge.output }} trig v({{ output }}) val={vdd*{{ edge.slew_from }}} {{ edge.output }}=1 targ v({{ output }}) val={vdd*{{ edge.slew_to }}} {{ edge.output }}=1
.measure tran settle_{{ edge.output }} when v({{ output }})={vdd*{{ edge.settle_at }}} {{ edge.output }}=1
.measure tran final_{{ edge.output }} find v({{ output }}) at={t2}
.measure tran charge_{{ edge.input }} integ i(vin) from={t1} to={t2}
.measure tran charge_{{ edge.input }}_transition integ i(vin) from={t1+ramp*{{ edge.transition_from }}} to={t1+ramp*{{ edge.transition_to }}}
.measure tran charge_{{ edge.input }}_threshold integ i(vin) from={t1} to={t1+ramp*{{ edge.threshold_at }}}
{% for draw in draws %}
.measure tran shift_{{ draw.name }} param='mc_{{ draw.name }}'
{% endfor %}

.end
