{#- One place for device instance lines: cdl=True gives the CDL primitives LVS wants. Sizes in um. -#}
{% macro nmos(name, d, g, s, b, sz, cdl=false, m=1) -%}
{% if cdl %}M{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_hv_nmos W={{ sz.w }}u L={{ sz.l }}u ng={{ sz.ng|default(1) }} m={{ m }}
{% else %}X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_hv_nmos w={{ sz.w }}u l={{ sz.l }}u ng={{ sz.ng|default(1) }} m={{ m }}
{% endif %}
{%- endmacro %}
{% macro pmos(name, d, g, s, b, sz, cdl=false, m=1) -%}
{% if cdl %}M{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_hv_pmos W={{ sz.w }}u L={{ sz.l }}u ng={{ sz.ng|default(1) }} m={{ m }}
{% else %}X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_hv_pmos w={{ sz.w }}u l={{ sz.l }}u ng={{ sz.ng|default(1) }} m={{ m }}
{% endif %}
{%- endmacro %}
{% macro rppd(name, p, n, bulk, sz, cdl=false, m=1) -%}
{% if cdl %}R{{ name }} {{ p }} {{ n }} {{ bulk }} rppd w={{ sz.w }}u l={{ sz.l }}u b=0 m={{ m }}
{% else %}X{{ name }} {{ p }} {{ n }} {{ bulk }} rppd w={{ sz.w }}u l={{ sz.l }}u b=0 m={{ m }}
{% endif %}
{%- endmacro %}
{% macro cmim(name, p, n, sz, cdl=false, m=1) -%}
{% if cdl %}C{{ name }} {{ p }} {{ n }} cap_cmim w={{ sz.w }}u l={{ sz.l }}u m={{ m }}
{% else %}X{{ name }} {{ p }} {{ n }} cap_cmim w={{ sz.w }}u l={{ sz.l }}u m={{ m }}
{% endif %}
{%- endmacro %}
