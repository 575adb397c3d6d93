{#- Kit devices, one macro each: mode "sim" writes the ngspice X call to the kit
    subckt, mode "cdl" the device-letter line the kit's KLayout LVS reads.
    Sizes are in metres in sim and in um in CDL, as each tool expects. -#}
{% macro npn(mode, name, c, b, e, sub, nx) -%}
{% if mode == "sim" %}XQ{{ name }} {{ c }} {{ b }} {{ e }} {{ sub }} npn13G2 Nx={{ nx }}{% else %}Q{{ name }} {{ c }} {{ b }} {{ e }} {{ sub }} npn13G2 le=0.9u we=0.07u Nx={{ nx }} m=1{% endif %}{% endmacro %}
{% macro nmos(mode, name, d, g, s, b, w, l, ng) -%}
{% if mode == "sim" %}XM{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_lv_nmos w={{ w }}e-6 l={{ l }}e-6 ng={{ ng }}{% else %}M{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_lv_nmos w={{ w }}u l={{ l }}u ng={{ ng }} m=1{% endif %}{% endmacro %}
{% macro rppd(mode, name, a, b, sub, w, l) -%}
{% if mode == "sim" %}XR{{ name }} {{ a }} {{ b }} {{ sub }} rppd w={{ w }}e-6 l={{ l }}e-6{% else %}R{{ name }} {{ a }} {{ b }} {{ sub }} rppd w={{ w }}u l={{ l }}u b=0 m=1{% endif %}{% endmacro %}
{% macro cmim(mode, name, top, bot, w, l) -%}
{% if mode == "sim" %}XC{{ name }} {{ top }} {{ bot }} cap_cmim w={{ w }}e-6 l={{ l }}e-6{% else %}C{{ name }} {{ top }} {{ bot }} cap_cmim w={{ w }}u l={{ l }}u m=1{% endif %}{% endmacro %}
{% macro svaricap(mode, name, g1, w, g2, sub, width, l, nx) -%}
{% if mode == "sim" %}XC{{ name }} {{ g1 }} {{ w }} {{ g2 }} {{ sub }} sg13_hv_svaricap w={{ width }}e-6 l={{ l }}e-6 Nx={{ nx }}{% else %}C{{ name }} {{ g1 }} {{ w }} {{ g2 }} {{ sub }} sg13_hv_svaricap w={{ width }}u l={{ l }}u Nx={{ nx }} m=1{% endif %}{% endmacro %}
