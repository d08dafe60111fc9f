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
{% for name, net, level in cases %}
vcase_{{ name }} {{ net }} 0 {{ '{vdd}' if level else '0' }}
{% endfor %}

* STIMULUS AND LOADS
* one {{ launch }} edge from the DC operating point, a straight ramp with 10 to 90 % in {{ slew_ps }} ps
.param t1={{ t1_ps }}p t2={{ t2_ps }}p ramp={{ ramp_ps }}p
vin {{ input }} 0 pwl(0 {{ start_level }} {t1} {{ start_level }} {t1+ramp} {{ end_level }})
{% for name, net, load in loads %}
cload_{{ name }} {{ net }} 0 {{ load }}f
{% endfor %}

.tran {{ step_ps }}p {{ stop_ps }}p 0 {{ step_ps }}p

* ARRIVAL AT EVERY PATH END, FROM THE INPUT'S THRESHOLD
{% for measure in arrivals %}
.measure tran {{ measure.name }} trig v({{ input }}) val={vdd*{{ input_mid }}} {{ launch }}=1 targ v({{ measure.end }}) val={vdd*{{ measure.mid }}} td={t1} {{ measure.edge }}=LAST
{% endfor %}

* LAST CROSSING AND FINAL LEVEL OF EVERY NET ON A LISTED PATH
{% for measure in crossings %}
.measure tran {{ measure.name }} when v({{ measure.net }})={vdd*{{ measure.mid }}} td={t1} cross=LAST
.measure tran {{ measure.final }} find v({{ measure.net }}) at={t2}
{% endfor %}

.end
