{#- Device macros shared by the cell templates -#}
{% macro nfet(name, d, g, s, b, w, l) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ kit.nfet }} W={{ "%g"|format(w) }} L={{ "%g"|format(l) }} nf=1
{%- endmacro %}
{% macro pfet(name, d, g, s, b, w, l) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ kit.pfet }} W={{ "%g"|format(w) }} L={{ "%g"|format(l) }} nf=1
{%- endmacro %}
{% macro tgate(name, a, b, on, on_b, sw) -%}
{{ nfet(name ~ "n", a, on, b, "vss", sw.wn_um, sw.l_um) }}
{{ pfet(name ~ "p", a, on_b, b, "vdd", sw.wp_um, sw.l_um) }}
{%- endmacro %}
{% macro capacitors(name, top, bottom, units, cap) -%}
{% for i in range(units) -%}
X{{ name }}_{{ i }} {{ top }} {{ bottom }} {{ kit.capacitor }} W={{ "%g"|format(cap.unit_w_um) }} L={{ "%g"|format(cap.unit_l_um) }}
{% endfor -%}
{%- endmacro %}
{% macro bjts(name, collector, base, emitter, number) -%}
{% for i in range(number) -%}
X{{ name }}_{{ i }} {{ collector }} {{ base }} {{ emitter }} {{ kit.bjt }}
{% endfor -%}
{%- endmacro %}
