{# Shared parts of the amp_classab testbenches #}
{% macro models(point, mos) %}
.lib cornerMOSlv.lib {{ mos }}
.lib cornerRES.lib res_{{ point.res }}
.lib cornerCAP.lib cap_{{ point.cap }}
.temp {{ point.temp }}
.include {{ netlist }}
{% endmacro %}

{% macro load() %}
VSS vss 0 0
VIN inp 0 {{ "%g" % common_mode }}
VCM cm 0 {{ "%g" % common_mode }}
CL out 0 {{ "%g" % load_capacitance }}
RL out cm {{ "%g" % load_resistance }}
{% endmacro %}
