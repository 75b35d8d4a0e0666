// Typed in from the dco and tdc benches on the schematic, CI run at commit b68c3fc.
task automatic corner_ss_hot();
    model.f_all0      = 4.556e9;
    model.coarse_step = 13.45e6;
    model.fine_lsb    = 0.514e6;
    model.tdc_step    = 14.65;
endtask
