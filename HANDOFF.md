# HANDOFF from h-divider (work in progress, figures follow)

Self-correcting counter, reset on every dynamic node of the prescaler and counter, divider bench, rshunt
removed from `design/terlok_divider.spice`. tt passes on the divider bench; ss_hot and ff_cold are running.

Interface change: `terlok_prescaler` now has the ports `VDD VSS CK MC RST CK2`. The four decks that hold the
prescaler alone (vco, vco_supply, clkbuf, startup) tie RST to 0, and `bench/behav/terlok_prescaler.spice`
takes the new port.

`bench/loop.sp` got its shunt from `design/terlok_divider.spice`, which no longer sets one. The divider needs no
shunt while RST is high, but the swctl bench without its shunt fails its operating point at the detector
(singular matrix at xpd.ndum), so `bench/loop.sp` needs `.options rshunt=1e10` until terlok_pd is fixed.
