* BIAS CURRENT
Xibias ibias_source pixel_supply bias_source
Vibias ibias_source ibias 0
