# Bias: start-up injector too weak

The first start-up injector ran from pb to nb. Its source rode on nb, the sense half-released
it, and it gave only 40 to 170 nA. Discharging the 2 pF of gate load on pb took 6 to over 11 us,
and ss_1v7_m40 had not started by 12 us.

Fix: the injector (M7) pulls pb to vss. The cascode bias pcas was then moved off nb (M10 copies
M9 from ncas, which pb feeds), because with pcas fed from nb the M3 cascode stayed off and the
block hung with the kick on and 34 to 91 uA flowing.

Figures from the bias block's own transient test decks (schematic, all five corners), which are not kept in the project.

Later M10 became an nb unit with its own start-up device M12, because a copy of M9 sat in triode
(bias-pcas-sink-triode.md).
