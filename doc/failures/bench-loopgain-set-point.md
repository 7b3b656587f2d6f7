# Bench: faulted follower lost its operating point to a set-point source

Once the model bench took over benches/loopgain.sp for both followers, the planted fault that
returns Cc to the mirror's diode side went uncaught in the clean-clone CI run
(`signoff run signoff/capnull.toml`, extracted core and bias). At ss_1v7_m40 and vcm 0.3 V the
faulted follower failed dynamic and true gmin stepping and source stepping, and ngspice's
transient fallback left it latched at 1.696 V. The deck's own check then stopped the run, so
model_ugf gave no figure at that corner. The model bench's earlier follower deck reached the
equilibrium at 0.3004 V by true gmin stepping with the same netlist. The only differences were
the set-point source vset, which exists only to be read by .control, and `save all`.

Fix: the deck's check compares drv with inp, which sits at vcm because no DC current flows in
the 10 kOhm source resistor, and vset is gone. The faulted follower then reaches its equilibrium
by true gmin stepping at both levels of every corner, and model_ugf reads 32.3 to 36.7% of
error under the fault (`signoff sim signoff/capnull.toml model` at the five corners, on a
patched copy). Without the fault the loopgain figures moved by at most 0.03 deg and 0.02%
(`signoff sim signoff/capnull.toml loopgain`, five corners, no samples), and ss_1v7_m40 at
vcm 0.3 V still reaches its point by the transient fallback, as noted in the deck.

Note that the faulted follower has no stable operating point, so whether ngspice finds its
equilibrium depends on its convergence path. A later change to the deck can lose it again, and
the fault's entry in `signoff run` will then say so.
