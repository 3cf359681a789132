{#- the symbol of osc_cell, which osc_array places 26 times; the pins follow the cell's port order #}
{% set pitch = 20 %}
{% set top = -(cell_ports|length - 1) * pitch // 2 %}
v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 {{ top - 20 }} 130 {{ top - 20 }} {}
L 4 130 {{ top - 20 }} 130 {{ -top + 20 }} {}
L 4 130 {{ -top + 20 }} -130 {{ -top + 20 }} {}
L 4 -130 {{ -top + 20 }} -130 {{ top - 20 }} {}
{% for port, kind in cell_ports %}
{% set y = top + loop.index0 * pitch %}
L 4 -150 {{ y }} -130 {{ y }} {}
B 5 -152.5 {{ y - 2.5 }} -147.5 {{ y + 2.5 }} {name={{ port }} dir={{ 'in' if kind == 'ipin' else 'inout' }}}
T {{ '{' }}{{ port }}{{ '}' }} -125 {{ y - 6 }} 0 0 0.2 0.2 {}
{% endfor %}
T {@symname} -40 {{ top - 50 }} 0 0 0.3 0.3 {}
T {@name} 135 {{ top - 20 }} 0 0 0.2 0.2 {}
