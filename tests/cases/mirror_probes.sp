* ONE FINGER OF EACH DEVICE
let gds_out = @m.xdut.xo1.msky130_fd_pr__nfet_01v8_lvt[gds]
let id_out = @m.xdut.xo1.msky130_fd_pr__nfet_01v8_lvt[id]
let gds_diode = @m.xdut.xr1.msky130_fd_pr__nfet_01v8_lvt[gds]
let id_diode = @m.xdut.xr1.msky130_fd_pr__nfet_01v8_lvt[id]
let vout_drain = v(out)
print gds_out id_out gds_diode id_diode vout_drain
