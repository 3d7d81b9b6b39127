Crossing runs
=============

The locked corners of the specification pair slow transistors with high resistance and
capacitance, and fast transistors with low, each at its own end of the supply and
temperature ranges. The crossings below take the same ranges the other way round. Each
block's shortest testbench was run once at each crossing, outside CI, with {{drawn}}
extracted from their layouts and wired as in the top's schematic with its extracted wire
loads: refloop and startup for the reference, ac for ota_core with bias_gen, cmfb for
cmfb_amp, pga for the whole macro, and trim at 27 C without mismatch. The rows and limits
are those of the specification's locked file, unchanged, and the two bias-point rows of the
ac and cmfb testbenches.

Corners
-------

{{corners column=Crossing
  ss_cold="slow and cold (the locked ss_cold corner, as a check of this run)"
  ff_hot_low="fast and hot at the low supply"
  ss_bcs="slow transistors, low resistance: highest reference current"
  ff_wcs="fast transistors, high resistance: lowest reference current"
  sf="slow NMOS sinks against a fast PMOS pair"
  fs="fast NMOS sinks against a slow PMOS pair"}}

The last four crossings run at 2.7 V and 85 C. The low supply leaves the least headroom for
the cascodes, the reference's mirror and the output swing of 1.35 V +- 0.5 V, and the hot
end gives the lowest mobility, so the largest overdrives and the lowest output resistance.
On the locked corners the worst gain, unity-gain frequency, noise, closed-loop error,
start-up time and reference loop margin all fell at the hot end. Only the amplifier's two
phase margins were worst cold (ff_cold), where both had more than 15 degrees to spare, and
these crossings were not rerun cold.

Results
-------

The figures below were made on commit {{commit}} with::

    make crossings

which runs ``signoff run crossings/purediff_ota_crossings.toml -j 2 --out build/crossings``.
Each cell holds the worst figure at that corner over both input common modes where the
row has them, and trim is read at 27 C at each corner's process and passives.
The run ended with SIGNOFF {{verdict}}.

{{worst_table}}

{{misses met="Every row is met at every crossing." lead="The misses at the crossings:"}}

The noise, psrr, offset and supply testbenches were not run at the crossings, and trim ran
without mismatch. No figure here comes from the model.

Chopped variant
---------------

The chopped variant's two new blocks were run at the same crossings in the same ``make
crossings``, with ``signoff run crossings/purediff_ota_chop_crossings.toml -j 2 --out
build/crossings_chop``, and {{drawn chop}} extracted from their layouts: ac in both held
states of chop for ota_core_chop, chop_suppression for the choppers' topology, and chop_pga
for chop_clock and the variant at work. The rows and limits are the variant's own, as in its sign-off configuration. The run ended
with SIGNOFF {{verdict chop}}.

{{worst_table chop}}

{{misses chop met="Every row of the variant is met at every crossing." lead="The variant's misses at the crossings:"}}
