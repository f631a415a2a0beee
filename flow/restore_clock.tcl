# The stock global route redefines the clock from its period alone, which
# drops the 100 ns high phase and moves the SAR's falling edge to 250 ns.
# Our SDC is read again so that routing and the final SDC keep the real
# waveform.
source $::env(TRIM_SDC_FILE)
set_propagated_clock [all_clocks]
