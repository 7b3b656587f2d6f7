# Bench: divider deck without a supply

The first sign-off of the drawn divider stopped with an error on its row divider_gain, because
the divider deck never uses {vdd}, which the configuration's corners set. The divider has no
supply pin, so the deck has nothing to feed from it.

Fix: the row gives its reason, that the divider has no supply and its corners set only process,
temperature and the resistor's spread. The deck is unchanged, and the row reads 2.0000 at 0.3 and
1.4 V of output at tt_1v8_27, ss_1v7_m40 and ff_1v9_105 (extracted).

Seen in `signoff run signoff/capnull_divider.toml -j 2` (extracted layout).
