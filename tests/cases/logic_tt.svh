// Typed in from the dco and tdc benches on the schematic, CI run at commit b68c3fc.
task automatic corner_tt();
    model.f_all0      = 4.515e9;
    model.coarse_step = 12.80e6;
    model.fine_lsb    = 0.534e6;
    model.tdc_step    = 10.93;
endtask
