{%- if start_nodeset %}
* operating point of the starting state, where direct iteration on the extracted channel starts
{%- for node, volts in start_nodeset %}
.nodeset v({{ node }})={{ volts }}
{%- endfor %}
{%- endif -%}
