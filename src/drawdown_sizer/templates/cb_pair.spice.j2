* cb_pair: CB pair with base switching on {{ kit.name }}{{ " with ideal switches, for test decks only" if ideal_switches else "" }} (rendered by drawdown-sizer from {{ source }}, do not edit)
{% import "devices.j2" as d with context -%}
{%- set sw = switch -%}
{%- set npn = kit.bjt_type == "npn" -%}
.subckt cb_pair vdd vss vb out1 out2 prech1 prech1_b base_vdd1_b base_gnd1 base_vb1 base_vb1_b prech2 prech2_b base_vdd2_b base_gnd2 base_vb2 base_vb2_b xfer xfer_b bot_gnd trim1 trim1_b trim2 trim2_b
{{ d.ideal_switch_model() -}}
{% for k, side in [(1, "A"), (2, "B")] %}
{%- set s = ("c" if npn else "e") ~ k %}
{%- if npn %}
* side {{ k }}: sampling capacitor, NPN and base switches. The ports keep
* the PNP pair's names: base_gnd{{ k }} opens the window, which joins the base to
* the collector, and the base is grounded otherwise.
{{ d.capacitors("CS" ~ k, s, "bot" ~ k, capacitor.units, capacitor) -}}
{{ d.bjts("Q" ~ k, s, "b" ~ k, "vss", bjt.per_side) -}}
{{ d.inverter("MWD" ~ k, "win" ~ k ~ "_b", "base_gnd" ~ k, sw.base_driver) }}
{{ d.tgate("MBCA" ~ k, s, "bm" ~ k, "base_gnd" ~ k, "win" ~ k ~ "_b", sw.base_col) }}
{{ d.tgate("MBCB" ~ k, "bm" ~ k, "b" ~ k, "base_gnd" ~ k, "win" ~ k ~ "_b", sw.base_col) }}
{{ d.tgate("MBCM" ~ k, "bm" ~ k, "vb", "win" ~ k ~ "_b", "base_gnd" ~ k, sw.base_col_mid) }}

* side {{ k }}: base to ground outside the window. Through the window the base
* carries the collector's voltage, so this is a T-switch too.
{{ d.nfet("MBGA" ~ k, "b" ~ k, "win" ~ k ~ "_b", "gm" ~ k, "vss", sw.base_gnd.w_um, sw.base_gnd.l_um, sw.base_gnd.fingers) }}
{{ d.nfet("MBGB" ~ k, "gm" ~ k, "win" ~ k ~ "_b", "vss", "vss", sw.base_gnd.w_um, sw.base_gnd.l_um, sw.base_gnd.fingers) }}
{{ d.tgate("MBGM" ~ k, "gm" ~ k, "vb", "base_gnd" ~ k, "win" ~ k ~ "_b", sw.base_gnd_mid) }}
{%- else %}
* side {{ k }}: sampling capacitor, PNP and base switches
{{ d.capacitors("CS" ~ k, s, "bot" ~ k, capacitor.units, capacitor) -}}
{{ d.bjts("Q" ~ k, "vss", "b" ~ k, s, bjt.per_side) -}}
{{ d.pfet("MBV" ~ k, "b" ~ k, "base_vdd" ~ k ~ "_b", "vdd", "vdd", sw.base_vdd.w_um, sw.base_vdd.l_um, sw.base_vdd.fingers) }}
{{ d.nfet("MBG" ~ k, "b" ~ k, "base_gnd" ~ k, "vss", "vss", sw.base_gnd.w_um, sw.base_gnd.l_um, sw.base_gnd.fingers) }}
{{ d.tgate("MBB" ~ k, "b" ~ k, "vb", "base_vb" ~ k, "base_vb" ~ k ~ "_b", sw.base_vb) }}
{%- endif %}

* side {{ k }}: trim capacitor from the sampling node. While side {{ k }} has the
* t2 role its lower plate is grounded from after the precharge until just
* after the window ends, so the t2 current comes out larger by C_T/C_S. The
* lower plate is set to vdd with the sampling node in every precharge and
* floats otherwise, so it follows the node without charge when the side has
* the t1 role. Its switches are T-switches with the middle nodes at vb when
* off, because a floating lower plate passes its leakage on to the node.
{{ d.capacitors("CT" ~ k, s, "t" ~ k, 1, trim_capacitor) -}}
{{ d.nfet("MRGA" ~ k, "t" ~ k, "trim" ~ k, "gt" ~ k, "vss", sw.trim_ground.w_um, sw.trim_ground.l_um) }}
{{ d.nfet("MRGB" ~ k, "gt" ~ k, "trim" ~ k, "vss", "vss", sw.trim_ground.w_um, sw.trim_ground.l_um) }}
{{ d.tgate("MRGM" ~ k, "gt" ~ k, "vb", "trim" ~ k ~ "_b", "trim" ~ k, sw.trim_ground_mid) }}
{{ d.pfet("MRP" ~ k, "t" ~ k, "prech" ~ k ~ "_b", "pm" ~ k, "vdd", sw.trim_precharge.w_um, sw.trim_precharge.l_um) }}

* side {{ k }}: precharge T-switch from vdd, middle node to vb when off
{{ d.pfet("MPA" ~ k, "pm" ~ k, "prech" ~ k ~ "_b", "vdd", "vdd", sw.precharge.w_um, sw.precharge.l_um) }}
{{ d.pfet("MPB" ~ k, s, "prech" ~ k ~ "_b", "pm" ~ k, "vdd", sw.precharge.w_um, sw.precharge.l_um) }}
{{ d.tgate("MPM" ~ k, "pm" ~ k, "vb", "prech" ~ k ~ "_b", "prech" ~ k, sw.precharge_mid) }}

* side {{ k }}: transfer T-switch to the output, middle node to vb when off
{{ d.tgate("MTA" ~ k, s, "tm" ~ k, "xfer", "xfer_b", sw.transfer) }}
{{ d.tgate("MTB" ~ k, "tm" ~ k, "out" ~ k, "xfer", "xfer_b", sw.transfer) }}
{{ d.tgate("MTM" ~ k, "tm" ~ k, "vb", "xfer_b", "xfer", sw.transfer_mid) }}

* side {{ k }}: bottom plate to ground while sampling
{{ d.nfet("MBOT" ~ k, "bot" ~ k, "bot_gnd", "vss", "vss", sw.bottom.w_um, sw.bottom.l_um, sw.bottom.fingers) }}
{% endfor %}
* bottom plates joined and floating during the transfer
{{ d.nfet("MBJ", "bot1", "xfer", "bot2", "vss", sw.bottom_join.w_um, sw.bottom_join.l_um) }}

{% if npn -%}
* dummy NPNs around the array, cut off
{{ d.bjts("QD", "vss", "vss", "vss", dummies) -}}
{%- else -%}
* dummy PNPs around the array
{{ d.bjts("QD", "vss", "vdd", "vdd", dummies) -}}
{% endif -%}
.ends cb_pair
