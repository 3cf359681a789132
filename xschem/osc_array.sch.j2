{% set lmin = 0.13 %}
{% set pin_pitch = 20 %}
{% set cell_pitch_x = 900 %}
{% set cell_pitch_y = 500 %}
{% from 'macros.j2' import label, column, resistor, title %}

{#- the schematic starts here #}
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
{{ title(-1400, -300, 'pins') -}}
{% for port, kind in array_ports %}
C {devices/{{ kind }}.sym} {{ -1200 if kind == 'ipin' else -1320 }} {{ -200 + loop.index0 * 40 }} 0 0 {name=p{{ loop.index }} lab={{ port }}}
{% endfor %}

{{ title(-100, -300, 'bias generator: a diode of dac units fed by iref, which is the shared bias line') -}}
{{ column(0, -200, [
    mos('pmos', 'MBD[' ~ (bias.diode_units - 1) ~ ':0]', 'vdd', 'iref', 'iref', 'vdd', dac.w_unit, dac.l_unit)]) -}}

{{ title(500, -300, 'averager: rppd to its bias node, and the reset switch that joins them while trig is low') -}}
{{ resistor(600, -200, 'RAVG', 'avg', 'avg_bias', 'vss', averager.r_w, averager.r_l) -}}
{{ column(900, -200, [
    mos('pmos', 'MAVG', 'avg_bias', 'trig', 'avg', 'vdd', averager.w_switch, lmin)]) -}}

{{ title(-100, 100, '26 oscillator cells in two columns of 13') -}}
{% for nets in cell_nets %}
{% set x = (loop.index0 // 13) * cell_pitch_x %}
{% set y = 400 + (loop.index0 % 13) * cell_pitch_y %}
{% set top = y - (cell_ports|length - 1) * pin_pitch // 2 %}
C {osc_cell.sym} {{ x }} {{ y }} 0 0 {name=x{{ loop.index0 }}}
{% for net in nets %}
{{ label(x - 150, top + loop.index0 * pin_pitch, net, false) -}}
{% endfor %}
{% endfor %}
