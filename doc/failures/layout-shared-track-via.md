# Layout: overlapping via3 cuts on a shared track

After the comparator's pmos devices were moved left of M7, two posts of ready and two of rdyb
reached their metal4 tracks less than a via width apart. Each drew its own via3, and the
overlapping cuts merged into one longer cut, which KLayout reported 6 times as via3.1_b
(maximum via3 length) near (116.3, 18.1) and (113.0, 21.7).

Fix: a post within a post pitch of another post of its net draws no track via of its own and
reaches that one's via through the metal3 bridge.

Seen in `signoff run signoff/capnull_core.toml --only drc,lvs,pex` (extracted layout).
