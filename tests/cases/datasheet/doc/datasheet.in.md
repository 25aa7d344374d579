# small datasheet

{{run}}

{{corners}}

{{spec_table}}

{{netlist_note}}

{{conditions}}

{{plot_loop_gain}}

{{plot_psrr}}

{{plot_noise}}

{{plot_load_step}}

{{plot_power_up}}

{{model}}

{{ripple}}

{{area}}

{{area_source}}

{{layout}}

{{schematics}}

{{pending}}
