* {{ generator }}
* The layout holds {{ dummies }} dummy units with every terminal on {{ ports[-1] }}.
* The kit's KLayout LVS drops a device whose terminals share one net, so the dummies have no line here.
.SUBCKT {{ name }} {{ ports | join(" ") }}
{%- for unit in units %}
R{{ unit.index }} {{ unit.a }} {{ unit.b }} {{ ports[-1] }} {{ unit.device }} w={{ unit.w }} l={{ unit.l }}
{%- endfor %}
.ENDS {{ name }}
