{#- drawing macros of the caslock templates; imported, never rendered alone #}
{% set lmin = 0.13 %}
{% set row = 120 %}

{% macro label(x, y, net, right=true) %}
C {devices/lab_pin.sym} {{ x }} {{ y }} 0 {{ 1 if right else 0 }} {name=l{{ x|string|replace('-', 'm') }}_{{ y|string|replace('-', 'm') }} sig_type=std_logic lab={{ net }}}
{% endmacro %}

{% macro wire(x1, y1, x2, y2, net) %}
N {{ x1 }} {{ y1 }} {{ x2 }} {{ y2 }} {lab={{ net }}}
{% endmacro %}

{#- devices from top to bottom, wired in series; the shared nets are labelled at the joints #}
{% macro column(x, y, devices) %}
{% for d in devices %}
{% set top = y + loop.index0 * row %}
C {sg13g2_pr/sg13_lv_{{ d.kind }}.sym} {{ x }} {{ top }} 0 0 {name={{ d.name }} l={{ d.l|um }} w={{ d.w|um }} ng={{ d.ng }} m={{ d.m }} model=sg13_lv_{{ d.kind }} spiceprefix=X}
{{ wire(x - 20, top, x - 50, top, d.gate) -}}
{{ label(x - 50, top, d.gate, false) -}}
{{ wire(x + 20, top, x + 70, top, d.bulk) -}}
{{ label(x + 70, top, d.bulk) -}}
{% if loop.first %}
{{ wire(x + 20, top - 30, x + 20, top - 60, d.top) -}}
{{ label(x + 20, top - 60, d.top) -}}
{% endif %}
{{ wire(x + 20, top + 30, x + 20, top + 60, d.bottom) -}}
{{ label(x + 20, top + 60, d.bottom) -}}
{% if not loop.last %}
{{ wire(x + 20, top + 60, x + 20, top + row - 30, d.bottom) -}}
{% endif %}
{% endfor %}
{% endmacro %}

{% macro cap(x, y, name, plus, minus, side) %}
C {sg13g2_pr/cap_cmim.sym} {{ x }} {{ y }} 0 0 {name={{ name }} model=cap_cmim w={{ side|um }} l={{ side|um }} m=1 spiceprefix=X}
{{ wire(x, y - 30, x, y - 60, plus) -}}
{{ label(x, y - 60, plus) -}}
{{ wire(x, y + 30, x, y + 60, minus) -}}
{{ label(x, y + 60, minus) -}}
{% endmacro %}

{% macro resistor(x, y, name, plus, minus, body, w, l) %}
C {sg13g2_pr/rppd.sym} {{ x }} {{ y }} 0 0 {name={{ name }} w={{ w|um }} l={{ l|um }} model=rppd body={{ body }} spiceprefix=X b=0 m=1}
{{ wire(x, y - 30, x, y - 60, plus) -}}
{{ label(x, y - 60, plus) -}}
{{ wire(x, y + 30, x, y + 60, minus) -}}
{{ label(x, y + 60, minus) -}}
{% endmacro %}

{% macro title(x, y, text) %}
T {{ '{' }}{{ text }}{{ '}' }} {{ x }} {{ y }} 0 0 0.5 0.5 {}
{% endmacro %}

{% macro inverter(x, y, name, a, y_net, size) %}
{{ column(x, y, [
    mos('pmos', name ~ 'P', 'vdd', a, y_net, 'vdd', size.wp, lmin),
    mos('nmos', name ~ 'N', y_net, a, 'vss', 'vss', size.wn, lmin)]) -}}
{% endmacro %}
