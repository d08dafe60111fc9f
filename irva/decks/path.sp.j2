* {{ title }}
* {{ simulator }}
* .spiceinit: {{ spiceinit }}
{% for name, digest in hashes %}
* sha256 {{ name }} {{ digest }}
{% endfor %}
.include {{ model }}
.temp {{ temperature }}
.param vdd={{ vdd }}

{% for subcircuit in subcircuits %}
{{ subcircuit }}

{% endfor %}
{% if draws %}
* THRESHOLD DRAWS
* the deck's own area law: sigma = sigma0 * sqrt(lmin * 1 fin / (l * nfin)), nfin summed over the fingers
.param sigma0={{ sigma0 }} lmin={{ lmin }}
{% for draw in draws %}
.param z_{{ draw.name }}={{ draw.z }} l_{{ draw.name }}={{ draw.length }} nfin_{{ draw.name }}={{ '{' }}{{ draw.nfins }}{{ '}' }}
.param mc_{{ draw.name }}={{ '{' }}z_{{ draw.name }}*sigma0*sqrt(lmin*1/(l_{{ draw.name }}*nfin_{{ draw.name }})){{ '}' }}
{% endfor %}

{% endif %}
* NETLIST {{ top }}
{% for instance in instances %}
x{{ instance.name }} {{ instance.nodes | join(' ') }} {{ instance.cell }}{% for parameter, name in instance.draws %} {{ parameter }}={{ '{' }}mc_{{ name }}{{ '}' }}{% endfor %}

{% endfor %}

* SUPPLIES AND CONSTANT INPUTS
vvdd VDD 0 {vdd}
vvss VSS 0 0
{% for net, level in cases %}
vcase_{{ net }} {{ net }} 0 {{ '{vdd}' if level else '0' }}
{% endfor %}

* STIMULUS AND LOADS
* straight ramp, 10 to 90 % in {{ slew_ps }} ps, up at t1 and down at t2
.param t1={{ t1_ps }}p t2={{ t2_ps }}p t3={{ t3_ps }}p ramp={{ ramp_ps }}p
vin {{ input }} 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
{% for net, load in loads %}
cload_{{ net }} {{ net }} 0 {{ load }}f
{% endfor %}

.tran {{ step_ps }}p {{ stop_ps }}p 0 {{ step_ps }}p

* ARRIVAL AT EVERY PATH END, FROM THE INPUT'S THRESHOLD
{% for measure in measures %}
.measure tran {{ measure.name }} trig v({{ input }}) val={vdd*{{ measure.input_mid }}} {{ measure.launch }}=1 targ v({{ measure.end }}) val={vdd*{{ measure.output_mid }}} td={{ '{' }}{{ measure.after }}{{ '}' }} {{ measure.edge }}=1
.measure tran final_{{ measure.name }} find v({{ measure.end }}) at={{ '{' }}{{ measure.settled_at }}{{ '}' }}
{% endfor %}

.end
