* vb_branch: emitter-switched auxiliary CB branch on {{ kit.name }}{{ " with ideal switches, for test decks only" if ideal_switches else "" }} (rendered by drawdown-sizer from {{ source }}, do not edit)
{% import "devices.j2" as d with context -%}
{%- set sw = switch -%}
{%- set npn = kit.bjt_type == "npn" -%}
.subckt vb_branch vdd vss vb vb_prech_b vb_dis vb_dis_b
{{ d.ideal_switch_model() -}}
* holding capacitor, precharged to vdd and discharged for t1
{{ d.capacitors("CVB", "vb", "vss", vb_branch.capacitor_units, capacitor) -}}
{{ d.pfet("MPRE", "vb", "vb_prech_b", "vdd", "vdd", sw.vb_precharge.w_um, sw.vb_precharge.l_um) }}

{% if npn -%}
* collector switch and diode-connected NPN
{{ d.tgate("MEM", "vb", "ca", "vb_dis", "vb_dis_b", sw.vb_emitter) }}
{{ d.bjts("Q", "ca", "ca", "vss", vb_branch.bjt_count) -}}

* dummy NPNs around the array, cut off
{{ d.bjts("QD", "vss", "vss", "vss", dummies) -}}
{%- else -%}
* emitter switch and diode-connected PNP
{{ d.tgate("MEM", "vb", "ea", "vb_dis", "vb_dis_b", sw.vb_emitter) }}
{{ d.bjts("Q", "vss", "vss", "ea", vb_branch.bjt_count) -}}

* dummy PNPs around the array
{{ d.bjts("QD", "vss", "vdd", "vdd", dummies) -}}
{% endif -%}
.ends vb_branch
