{% set pitch = 280 %}
{% set row = 120 %}
{% set lmin = 0.13 %}
{% from 'macros.j2' import label, wire, column, cap, resistor, title, inverter %}

{#- the schematic starts here #}
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
{{ title(-800, -200, 'pins') -}}
{% for port, kind in cell_ports %}
C {devices/{{ kind }}.sym} {{ -640 if kind == 'ipin' else -760 }} {{ -100 + loop.index0 * 40 }} 0 0 {name=p{{ loop.index }} lab={{ port }}}
{% endfor %}

{{ title(-100, -200, 'input inverters') -}}
{% set buffers = [('MTRIG', 'trig', 'trigb', trig_buffer)]
    + [('MCODE0', 'code_0', 'codeb_0', logic), ('MCODE1', 'code_1', 'codeb_1', logic),
       ('MCODE2', 'code_2', 'codeb_2', logic), ('MCODE3', 'code_3', 'codeb_3', logic),
       ('MCODE4', 'code_4', 'codeb_4', logic)]
    + [('MCC0', 'cc_0', 'ccb_0', logic), ('MCC1', 'cc_1', 'ccb_1', logic), ('MCC2', 'cc_2', 'ccb_2', logic)]
    + [('MIC0', 'ic_0', 'icb_0', logic), ('MIC1', 'ic_1', 'icb_1', logic), ('MIC2', 'ic_2', 'icb_2', logic)] %}
{% for name, a, y_net, size in buffers %}
{{ inverter(loop.index0 * pitch, 0, name, a, y_net, size) -}}
{% endfor %}

{% for k in range(3) %}
{% set x = k * 4 * pitch %}
{% set next = (k + 1) % 3 %}
{{ title(x - 100, 400, 'ring stage ' ~ k) -}}
{{ column(x, 500, [
    mos('pmos', 'MRP' ~ k, 'vr', 'n_' ~ k, 'o_' ~ k, 'vr', ring.wp, ring.l, ring.ng_p),
    mos('nmos', 'MRN' ~ k, 'o_' ~ k, 'n_' ~ k, 'vss', 'vss', ring.wn, ring.l, ring.ng_n)]) -}}
{{ column(x + pitch, 500, [
    mos('nmos', 'MGN' ~ k, 'o_' ~ k, 'trig', 'n_' ~ next, 'vss', gate.wn, lmin)]) -}}
{{ column(x + 2 * pitch, 500, [
    mos('pmos', 'MGP' ~ k, 'n_' ~ next, 'trigb', 'o_' ~ k, 'vdd', gate.wp, lmin)]) -}}
{{ column(x + 3 * pitch, 500, [
    mos('pmos', 'MTPE' ~ k, 'vdd', 'trig', 'tp_' ~ k, 'vdd', tristate.wp, lmin),
    mos('pmos', 'MTPD' ~ k, 'tp_' ~ k, 'icb_' ~ k, 'n_' ~ k, 'vdd', tristate.wp, lmin),
    mos('nmos', 'MTND' ~ k, 'n_' ~ k, 'icb_' ~ k, 'tn_' ~ k, 'vss', tristate.wn, lmin),
    mos('nmos', 'MTNE' ~ k, 'tn_' ~ k, 'trigb', 'vss', 'vss', tristate.wn, lmin)]) -}}
{% endfor %}

{{ title(-100, 1000, 'current dac, unit sources repeated per bit, steered to vr or dump') -}}
{% for group in dac_groups %}
{% set x = loop.index0 * 2 * pitch %}
{% if group.tag == 'base' %}
{{ column(x, 1100, [
    mos('pmos', 'MUbase', 'vdd', 'vg', 'vr', 'vdd', dac.w_unit, dac.l_unit, 1, group.units)]) -}}
{% else %}
{{ column(x, 1100, [
    mos('pmos', 'MU' ~ group.tag, 'vdd', 'vg', 'dac_' ~ group.tag, 'vdd', dac.w_unit, dac.l_unit, 1, group.units),
    mos('pmos', 'MSW' ~ group.tag, 'dac_' ~ group.tag, 'codeb_' ~ group.tag, 'vr', 'vdd', group.w_switch, dac.l_switch, group.ng_switch)]) -}}
{{ column(x + pitch, 1220, [
    mos('pmos', 'MSD' ~ group.tag, 'dac_' ~ group.tag, 'code_' ~ group.tag, 'dump', 'vdd', group.w_switch, dac.l_switch, group.ng_switch)]) -}}
{% endif %}
{% endfor %}
{% set x = dac_groups|length * 2 * pitch %}
{{ title(x - 100, 1000, 'dump load') -}}
{{ column(x, 1100, [
    mos('nmos', 'MDN', 'dump', 'dump', 'vss', 'vss', dump.wn, dump.ln, dump.ng)]) -}}

{% set x = (dac_groups|length * 2 + 1) * pitch %}
{{ title(x - 100, 1000, 'bias filter of two rc sections, pmos gate capacitor, and supply decoupling') -}}
{{ resistor(x, 1100, 'RF1', 'vbias', 'vf', 'vss', filter.r1_w, filter.r1_l) -}}
{{ column(x + pitch, 1100, [
    mos('pmos', 'MCF', 'vdd', 'vf', 'vdd', 'vdd',
        filter.c1_ng * filter.c1_w, filter.c1_l, filter.c1_ng, filter.c1_count)]) -}}
{{ resistor(x + 2 * pitch, 1100, 'RF2', 'vf', 'vg', 'vss', filter.r2_w, filter.r2_l) -}}
{{ cap(x + 3 * pitch, 1100, 'CD', 'vr', 'vss', decap.c_side) -}}

{% set x = (dac_groups|length * 2 + 5) * pitch %}
{{ title(x - 100, 1000, 'dac dummies, one at each end of every dac row') -}}
{{ column(x, 1100, [
    mos('pmos', 'MDUMMY', 'vdd', 'vdd', 'vdd', 'vdd', dac.w_unit, dac.l_unit, 1, 2 * dac_rows)]) -}}

{{ title(-100, 1500, 'capacitor bank on n_0, off units float on the switch leakage') -}}
{% for group in bank_groups %}
{% set x = loop.index0 * 2 * pitch %}
{{ column(x, 1600, [
    mos('pmos', 'MBS' ~ group.bit, 'x_' ~ group.bit, 'ccb_' ~ group.bit, 'avg', 'vdd', group.w_switch, lmin)]) -}}
{{ cap(x + pitch, 1630, 'CB' ~ group.bit ~ '[' ~ (group.units - 1) ~ ':0]', 'x_' ~ group.bit, 'n_0', bank.c_unit_side) -}}
{% endfor %}

{% set x = bank_groups|length * 2 * pitch %}
{{ title(x - 100, 1500, 'parking load') -}}
{{ column(x, 1600, [
    mos('pmos', 'MPS', 'vr', 'trig', 'pk', 'vr', parking.w_switch, lmin),
    mos('nmos', 'MPN', 'pk', 'pk', 'vss', 'vss', parking.wn, parking.ln)]) -}}
