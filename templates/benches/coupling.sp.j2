{% macro substrate(name, vddi, gndi, wells) -%}
{% if wells.scale > 0 -%}
* junction of channel {{ name }}'s isolated wells to the substrate that its extracted netlist lacks, scaled to the
* model less what extraction carries on VDDI; the p-well sits on GNDI as in the layout, because with it tied to
* the n-well the solver found no operating point on the extracted channel
xwells_{{ name }} {{ gndi }} {{ vddi }} 0 isolbox w={{ wells.w }}u l={{ wells.l }}u mf={{ wells.scale }}
{%- else -%}
* channel {{ name }}'s extracted netlist carries more than the junction of its isolated wells, so none is added
{%- endif %}
{%- endmacro %}
