v {xschem version=3.4.7 file_version=1.2
* written by aalna views from templates/cell.sym.j2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -{{ 20 * pins|length + 20 }} 60 -{{ 20 * pins|length + 20 }} {}
L 4 -60 20 60 20 {}
L 4 -60 -{{ 20 * pins|length + 20 }} -60 20 {}
L 4 60 -{{ 20 * pins|length + 20 }} 60 20 {}
{% for pin in pins %}{% set y = 20 * loop.index0 - 20 * pins|length %}B 5 -82.5 {{ y - 2.5 }} -77.5 {{ y + 2.5 }} {name={{ pin }} dir=inout}
L 4 -80 {{ y }} -60 {{ y }} {}
T {{ '{' }}{{ pin }}{{ '}' }} -55 {{ y - 6 }} 0 0 0.2 0.2 {}
{% endfor %}T {@symname} -50 {{ -20 * pins|length - 15 }} 0 0 0.3 0.3 {}
