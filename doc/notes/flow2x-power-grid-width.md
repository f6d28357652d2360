# Power grid of the routed interleaving logic

The first flow2x run used the single logic's floorplan settings, CORE_UTILIZATION = 40. The interleaving logic synthesises to a handful of cells, so the core came out 26.68 um wide, and pdngen stopped in the floorplan with PDN-0185: the platform's met4 straps need 15.2 um of strap width at an offset of 13.6 um, more than the core holds. The bench failed without figures.

`flow/joivane2x/config.mk` now sets CORE_UTILIZATION = 10, and the routed block (58 logic cells, 329 tap and fill cells) meets every flow2x row. The single logic's config is unchanged.

Run: `signoff sim signoff/joivane.toml flow2x --corner tt` on this tree, before and after the change.
