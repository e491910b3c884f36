* {{ generator }}
* The layout holds {{ dummies }} dummy units with every terminal on {{ ports[-1] }}.
* The kit's KLayout LVS drops a device whose terminals share one net, so the dummies have no line here.
.SUBCKT {{ name }} {{ ports | join(" ") }}
{%- for unit in units %}
R{{ unit.index }} {{ unit.a }} {{ unit.b }} {{ ports[-1] }} {{ unit.device }} w={{ "%g" | format(unit.w_um) }}u l={{ "%g" | format(unit.l_um) }}u
{%- endfor %}
.ENDS {{ name }}
