* {{ cell.name }}: stacked sg13_hv_nmos cascode, {{ cell.fingers }} fingers, written by ascstack from the same parameters as its layout
.subckt {{ cell.name }} {{ cell.ports | join(' ') }}
{%- for device in devices %}
X{{ device.name }} {{ device.d }} {{ device.g }} {{ device.s }} B sg13_hv_nmos w={{ device.w | um }} l={{ cell.length | um }} ng=1
{%- endfor %}
.ends {{ cell.name }}
