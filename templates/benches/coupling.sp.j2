{% macro substrate(name, vddi, gndi, coupling) -%}
* substrate coupling of channel {{ name }} that its netlist lacks: the bottom plates of C_S, the sink's extracted
* wiring, and the isolated wells by the kit's isolbox model
cbottom_{{ name }} {{ gndi }} 0 {{ coupling.bottom }}
cwiring_{{ name }} {{ gndi }} 0 {{ coupling.wiring }}
xwells_{{ name }} {{ gndi }} {{ vddi }} 0 isolbox w={{ coupling.tub }}u l={{ coupling.tub }}u
{%- endmacro %}
