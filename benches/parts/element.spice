* ELEMENT
Xdut vdd 0 ibias vref vocm
+ vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 vin9
+ sgn1 sgn2 sgn3 sgn4 sgn5 sgn6 sgn7 sgn8 sgn9
+ mag1_0 mag1_1 mag1_2 mag2_0 mag2_1 mag2_2 mag3_0 mag3_1 mag3_2
+ mag4_0 mag4_1 mag4_2 mag5_0 mag5_1 mag5_2 mag6_0 mag6_1 mag6_2
+ mag7_0 mag7_1 mag7_2 mag8_0 mag8_1 mag8_2 mag9_0 mag9_1 mag9_2
+ out vibkernelmac

* ADC MID-SCALE LEVEL
Vocm vocm_source 0 0.9
Rocm vocm_source vocm 1k noisy=0

* ADC SAMPLER
Xadc out hold track trackb adc_sampler
