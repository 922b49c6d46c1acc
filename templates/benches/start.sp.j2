{%- if start_nodeset %}
* the schematic's operating point at tt in this starting state. From the zero start every operating point of the
* extracted channel took gmin stepping, which failed for one mismatch sample of the train
{%- for node, volts in start_nodeset %}
.nodeset v({{ node }})={{ volts }}
{%- endfor %}
{%- endif %}
