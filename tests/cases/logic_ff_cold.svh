// Typed in from the dco and tdc benches on the schematic, CI run at commit b68c3fc.
task automatic corner_ff_cold();
    model.f_all0      = 4.443e9;
    model.coarse_step = 12.68e6;
    model.fine_lsb    = 0.568e6;
    model.tdc_step    = 8.07;
endtask
