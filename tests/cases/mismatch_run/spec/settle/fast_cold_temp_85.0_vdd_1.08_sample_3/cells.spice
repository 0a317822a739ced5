* The cells of bench settle
* core, extracted by Magic
* bias
* phasegen
* sampler
