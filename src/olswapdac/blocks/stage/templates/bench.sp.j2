* olswapdac stage bench: {{ title }}
{{ libs }}
.temp {{ temp }}
{% if seed is not none %}
.option seed={{ seed }}
{% endif %}
.option reltol={{ reltol }} abstol=1e-13 chgtol=1e-17 method={{ method }}
{{ stage }}
* --- bench (ideal sources are allowed here only) ---
* supplies ramp up from zero: the operating point at t=0 is trivial (all nodes 0)
Vdd vdd 0 PWL(0 0 {{ t_ramp }} {{ vdd }})
Vss vss 0 0
Iin vdd iin PWL(0 0 {{ t_ramp }} {{ iin }})
Vclk clk 0 PWL({{ clk_pwl }})
Vrst rst 0 PWL(0 0 {{ t_ramp }} {{ vdd }} {{ t_rst }} {{ vdd }} {{ t_rst + 2e-9 }} 0)
Vo2 o2 0 PWL(0 0 {{ t_ramp }} {{ v_load }})
Vo1a o1a 0 PWL(0 0 {{ t_ramp }} {{ v_load }})
Vo1b o1b 0 PWL(0 0 {{ t_ramp }} {{ v_load }})
Xstage iin o2 o1a o1b clk rst vdd vss stage
.control
set num_threads=1
save {{ saves|join(' ') }}
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
wrdata {{ datafile }} {{ saves|join(' ') }}
.endc
.end
