# A bank switch narrower than the kit's least nfet_01v8
# field: compensation.switch_w_um
[compensation]
switch_w_um = 0.3
