* ============================================================================
* supply_bias.inc  vdd through 1 Ohm and the bias block at 5 uA
* ============================================================================
* The benches with the one supply vdd and the bias block include this.
vvdd    vdd_src   0         {vdd}
rvdd    vdd_src   vdd       1
cvdd    vdd       0         10n
ibias   vdd       ibias     5u
rbias   vdd       ibias     100meg
xbias   vdd 0 ibias vbp vbpc vbn vbnc                                  kerint_bias
