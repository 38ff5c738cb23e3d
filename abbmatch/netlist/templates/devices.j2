{#- ----------------------------------------------------------------------
    devices.j2  Instance lines of the 1.2 V devices
    ---------------------------------------------------------------------- #}
{%- macro nmos(name, d, g, s, dev, b="VSS") -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_lv_nmos w={{ "%.3f"|format(dev.w) }}u l={{ "%.3f"|format(dev.l) }}u ng=1 m=1
{%- endmacro %}
{%- macro pmos(name, d, g, s, dev, b="VDD") -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_lv_pmos w={{ "%.3f"|format(dev.w) }}u l={{ "%.3f"|format(dev.l) }}u ng=1 m=1
{%- endmacro %}
{%- macro rhigh(name, a, b, dev, bulk="VSS") -%}
X{{ name }} {{ a }} {{ b }} {{ bulk }} rhigh w={{ "%.3f"|format(dev.w) }}u l={{ "%.3f"|format(dev.l) }}u
{%- endmacro %}
