# Bench: follower load a million times too large

The first loopgain bench sized its MIM load as sqrt(cload / 2 fF) times 1e6, although the kit
takes the side in um already. The load came out near 2.5 F and the margin extractor refused the
response, since the loop gain never rose above unity. The side is now sqrt(cload / 2 fF) less
the kit's 0.15 um edge, 35.2 um for 2.5 pF.

Seen in `signoff sim signoff/capnull.toml loopgain --corner tt_1v8_27` (schematic).
