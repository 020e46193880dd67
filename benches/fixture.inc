* the column testbenches' fixture, loaded by the ADC's sampling capacitors as the column's wiring leaves them
.include fixture_unloaded.inc

* adc sampling capacitors, 0.5 pF kit mim per side
xadc_p adcp vss cap_cmim w=18.2u l=18.2u
xadc_n adcn vss cap_cmim w=18.2u l=18.2u
