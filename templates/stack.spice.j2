{# stack.spice.j2  one unit as a chain of series devices #}
{% macro unit(name, d, g, s, b, model, w, l, stack) -%}
{% for k in range(stack) %}
x{{ name }}{{ '_' ~ k if stack > 1 else '' }} {{ d if k == 0 else name ~ '_n' ~ k }} {{ g }} {{ s if k == stack - 1 else name ~ '_n' ~ (k + 1) }} {{ b }} {{ model }} w={{ w }} l={{ l }}
{% endfor %}
{%- endmacro %}
