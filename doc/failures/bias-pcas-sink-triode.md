# Bias: pcas sink in triode

M10 copied M9 from ncas, so it ran at the same 0.40 V of Vdsat as the diode that sets ncas.
pcas sits one M11 Vsg below vdd, only 0.23 to 0.33 V above vss, so M10 was in triode at every
corner but ff_1v9_m40. Its margin (Vds - Vdsat) was -0.075 V at tt_1v8_27, -0.218 V at
ss_1v7_105, -0.281 V at ff_1v7_105 and -0.375 V at ss_1v7_105_rclow, where it carried 4.5 uA
against a unit current of 7.9 uA.

Fix: M10 is an nb unit (w=4 l=2, Vdsat 0.14 V at tt), and M11 is 1/8 of the unit (w=2) in
place of 1/16, which raises pcas by about 0.1 V at the cost of M3's Vsd. A new start-up device
M12 pulls pcas down from the kick, so M3c conducts while nb is low and the hang described in
the note on the start-up injector cannot return. M10 now keeps at least 0.080 V
(ss_1v7_105_rclow), M3 at least 0.119 V (ss_1v7_m40), and the unit current moves 0.14% or less
between 1.7 and 1.9 V.

Runs: `signoff sim signoff/crossings/capnull_crossings.toml op_margin --corner <all ten> -j 2`
(schematic, no mismatch) before and after the change, and `--at vdd=1.7,1.9` at tt_1v8_27,
ss_1v7_m40 and ff_1v9_105 for the supply figure.
