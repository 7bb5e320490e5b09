* cb_pair: CB pair with base switching on {{ kit.name }}{{ " with ideal switches, for test decks only" if ideal_switches else "" }} (rendered by drawdown-sizer from {{ source }}, do not edit)
{% import "devices.j2" as d with context -%}
{%- set sw = switch -%}
.subckt cb_pair vdd vss vb out1 out2 prech1 prech1_b base_vdd1_b base_gnd1 base_vb1 base_vb1_b prech2 prech2_b base_vdd2_b base_gnd2 base_vb2 base_vb2_b xfer xfer_b bot_gnd
{{ d.ideal_switch_model() -}}
{% for k, side in [(1, "A"), (2, "B")] %}
* side {{ k }}: sampling capacitor, PNP and base switches
{{ d.capacitors("CS" ~ k, "e" ~ k, "bot" ~ k, capacitor.units, capacitor) -}}
{{ d.bjts("Q" ~ k, "vss", "b" ~ k, "e" ~ k, bjt.per_side) -}}
{{ d.pfet("MBV" ~ k, "b" ~ k, "base_vdd" ~ k ~ "_b", "vdd", "vdd", sw.base_vdd.w_um, sw.base_vdd.l_um, sw.base_vdd.fingers) }}
{{ d.nfet("MBG" ~ k, "b" ~ k, "base_gnd" ~ k, "vss", "vss", sw.base_gnd.w_um, sw.base_gnd.l_um, sw.base_gnd.fingers) }}
{{ d.tgate("MBB" ~ k, "b" ~ k, "vb", "base_vb" ~ k, "base_vb" ~ k ~ "_b", sw.base_vb) }}

* side {{ k }}: precharge T-switch from vdd, middle node to vb when off
{{ d.pfet("MPA" ~ k, "pm" ~ k, "prech" ~ k ~ "_b", "vdd", "vdd", sw.precharge.w_um, sw.precharge.l_um) }}
{{ d.pfet("MPB" ~ k, "e" ~ k, "prech" ~ k ~ "_b", "pm" ~ k, "vdd", sw.precharge.w_um, sw.precharge.l_um) }}
{{ d.tgate("MPM" ~ k, "pm" ~ k, "vb", "prech" ~ k ~ "_b", "prech" ~ k, sw.precharge_mid) }}

* side {{ k }}: transfer T-switch to the output, middle node to vb when off
{{ d.tgate("MTA" ~ k, "e" ~ k, "tm" ~ k, "xfer", "xfer_b", sw.transfer) }}
{{ d.tgate("MTB" ~ k, "tm" ~ k, "out" ~ k, "xfer", "xfer_b", sw.transfer) }}
{{ d.tgate("MTM" ~ k, "tm" ~ k, "vb", "xfer_b", "xfer", sw.transfer_mid) }}

* side {{ k }}: bottom plate to ground while sampling
{{ d.nfet("MBOT" ~ k, "bot" ~ k, "bot_gnd", "vss", "vss", sw.bottom.w_um, sw.bottom.l_um, sw.bottom.fingers) }}
{% endfor %}
* bottom plates joined and floating during the transfer
{{ d.nfet("MBJ", "bot1", "xfer", "bot2", "vss", sw.bottom_join.w_um, sw.bottom_join.l_um) }}

* dummy PNPs around the array
{{ d.bjts("QD", "vss", "vdd", "vdd", dummies) -}}
.ends cb_pair
