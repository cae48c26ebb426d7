v {xschem version=3.4.7 file_version=1.2 generator="{{ generator }}"
}
G {}
K {}
V {}
S {}
E {}
{% for item in instances -%}
C {{ '{' }}{{ item.symbol }}} {{ item.x }} {{ item.y }} 0 0 {name={{ item.name }}
{% for attribute in item.attributes -%}
{{ attribute }}
{% endfor -%}
}
{% endfor -%}
{% for label in labels -%}
C {lab_pin.sym} {{ label.x }} {{ label.y }} {{ label.rotation }} 0 {name=l{{ loop.index }} sig_type=std_logic lab={{ label.net }}}
{% endfor -%}
{% for port in ports -%}
C {{ '{' }}{{ port.symbol }}.sym} {{ port.x }} {{ port.y }} 0 0 {name=p{{ loop.index }} lab={{ port.net }}}
C {lab_pin.sym} {{ port.x }} {{ port.y }} 0 0 {name=lp{{ loop.index }} sig_type=std_logic lab={{ port.net }}}
{% endfor -%}
