{#- Device macros shared by the cell templates -#}
{% macro mos(model, name, d, g, s, b, w, l, fingers) -%}
{%- if ideal_switches -%}
S{{ name }} {{ d }} {{ s }} {{ g if model == kit.nfet else "vdd" }} {{ "vss" if model == kit.nfet else g }} ideal_switch
{%- else -%}
{%- for i in range(fingers) -%}
X{{ name }}{{ "_%d"|format(i) if fingers > 1 else "" }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model }} W={{ "%g"|format(w / fingers) }}{{ kit.length_unit }} L={{ "%g"|format(l) }}{{ kit.length_unit }} {{ kit.fingers_key }}=1{{ "\n" if not loop.last else "" }}
{%- endfor -%}
{%- endif -%}
{%- endmacro %}
{% macro ideal_switch_model() -%}
{% if ideal_switches -%}
* ideal switches for a test deck, never for sign-off
.model ideal_switch sw vt={{ "%g"|format(kit.vdd / 2) }} vh={{ "%g"|format(kit.vdd / 100) }} ron=0.01 roff=1e15
{% endif -%}
{%- endmacro %}
{% macro nfet(name, d, g, s, b, w, l, fingers=1) -%}
{{ mos(kit.nfet, name, d, g, s, b, w, l, fingers) }}
{%- endmacro %}
{% macro pfet(name, d, g, s, b, w, l, fingers=1) -%}
{{ mos(kit.pfet, name, d, g, s, b, w, l, fingers) }}
{%- endmacro %}
{% macro tgate(name, a, b, on, on_b, sw) -%}
{{ nfet(name ~ "n", a, on, b, "vss", sw.wn_um, sw.l_um, sw.fingers) }}
{{ pfet(name ~ "p", a, on_b, b, "vdd", sw.wp_um, sw.l_um, sw.fingers) }}
{%- endmacro %}
{% macro inverter(name, out, input, sw) -%}
{{ nfet(name ~ "n", out, input, "vss", "vss", sw.wn_um, sw.l_um, sw.fingers) }}
{{ pfet(name ~ "p", out, input, "vdd", "vdd", sw.wp_um, sw.l_um, sw.fingers) }}
{%- endmacro %}
{% macro capacitors(name, top, bottom, units, cap) -%}
{% for i in range(units) -%}
X{{ name }}_{{ i }} {{ top }} {{ bottom }} {{ kit.capacitor }} W={{ "%g"|format(cap.unit_w_um) }}{{ kit.length_unit }} L={{ "%g"|format(cap.unit_l_um) }}{{ kit.length_unit }}
{% endfor -%}
{%- endmacro %}
{% macro bjts(name, collector, base, emitter, number) -%}
{% for i in range(number) -%}
X{{ name }}_{{ i }} {{ collector }} {{ base }} {{ emitter }}{{ " vss" if kit.bjt_substrate else "" }} {{ kit.bjt }}
{% endfor -%}
{%- endmacro %}
