# Layout: Mz body post of the Cc mirror-side fault on an rdyb post

The planted fault tests/faults/cc_mirror_side.patch takes the Mz source and pocket body post
(x = 135.29 um) to the mirror track at y = 20.99 um rather than to out1 at 16.79 um. The taller
post then ended 0.60 um under an rdyb post at x = 134.99 um, which starts at the rdyb track one
pitch higher. The layout script stopped with "posts too close: rdyb at x = 134.990 meets mirror
at x = 135.290" before writing the GDS.

Fix: in the patch the post stands 0.8 um further right, at x = 136.09 um on the same pocket tap.
It is then 1.10 um from the rdyb post and 1.24 um from the ready post at x = 137.33 um. The
unpatched core is unchanged.

Seen in `make layout` on a copy with the patch applied (script check, before any extraction).
With the moved post, `signoff run signoff/capnull_core.toml -j 2 --only drc` and `--only lvs`
passed on that copy (LVS: 40 devices and 7 ports match for capnull_core).
