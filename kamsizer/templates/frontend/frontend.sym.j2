v {xschem version=3.4.7 file_version=1.2 generator="{{ generator }}"
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -60 80 {}
L 4 -60 80 -60 -80 {}
{% for pin in pins -%}
L 4 {{ pin.x1 }} {{ pin.y }} {{ pin.x2 }} {{ pin.y }} {}
B 5 {{ pin.x - 2.5 }} {{ pin.y - 2.5 }} {{ pin.x + 2.5 }} {{ pin.y + 2.5 }} {name={{ pin.name }} dir={{ pin.direction }}}
T {{ '{' }}{{ pin.name }}{{ '}' }} {{ pin.text_x }} {{ pin.y - 6 }} 0 {{ pin.flip }} 0.2 0.2 {}
{% endfor -%}
T {@symname} -50 -6 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
