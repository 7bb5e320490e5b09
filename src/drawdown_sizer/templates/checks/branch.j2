{#- The branch's device lines, shared by the model-check decks -#}
{% macro devices(name, node, base, count) -%}
{% for i in range(count) -%}
{% if kit.bjt_type == "pnp" -%}
X{{ name }}{{ i }} 0 {{ base }} {{ node }} {{ kit.bjt }}
{% else -%}
X{{ name }}{{ i }} {{ node }} {{ base }} 0{{ " 0" if kit.bjt_substrate else "" }} {{ kit.bjt }}
{% endif -%}
{% endfor -%}
{%- endmacro %}
{% macro diodes(name, node, count) -%}
{{ devices(name, node, "0" if kit.bjt_type == "pnp" else node, count) }}
{%- endmacro %}
{% macro header(what) -%}
* {{ what }}, {{ kit.name }}, {{ corner }}, {{ celsius }} C: a model-check deck rendered by drawdown-sizer
{{ library }}
.temp {{ celsius }}
{%- endmacro %}
