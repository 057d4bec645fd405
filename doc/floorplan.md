# mobilitysense floorplan

The analog top places its four drawn cells as in the table below, with the references above the mirror bank
and the two oscillators to the right of the bank, each with its output buffer above it. The table and the wire
loads below are printed by `python3 layout/floorplan.py` from the drawn cells (`make layout`), and
`tests/test_floorplan.py` holds the loads of `cells/mobilitysense.spice` to them.

| Instance | Cell | Lower left (um) | Size (um) |
|---|---|---|---|
| xbank | mirror_bank | 0.0, 0.0 | 138.68 x 45.40 |
| xcore | bias_core | 0.0, 50.0 | 146.45 x 85.88 |
| xosc_p | relax_osc | 152.0, 0.0 | 42.12 x 69.09 |
| xosc_v | relax_osc | 203.0, 0.0 | 42.12 x 69.09 |
| xbuf_p | out_buffer | 183.0, 70.0 | 14.28 x 14.06 |
| xbuf_v | out_buffer | 234.0, 70.0 | 14.28 x 14.06 |

Analog top: 248.3 x 135.9 um.

## 1. Wires between blocks

Each wire between blocks is estimated as a minimum spanning tree of Manhattan segments between the port labels
that it joins, at 0.1 fF/um, which is a minimum-width met2 or met3 wire over the field with both fringes. The
wires inside each cell are in its extraction. The table below lists every wire of the top and its load.

| Net | Load in the top | Joins | Length (um) | Load (fF) |
|---|---|---|---|---|
| ibp | cw_ibp | xcore IBP, xbank IBP | 89 | 9 |
| ibv | cw_ibv | xcore IBV, xbank IBV | 84 | 8 |
| vgn | cw_vgn | xcore VGN, xcore VGK | 26 | 3 |
| d1 | cw_d1 | xcore D1, xcore M2G | 43 | 4 |
| ramp_p | cw_ramp_p | xbank RAMP_P, xosc_p IRAMP | 79 | 8 |
| ramp_v | cw_ramp_v | xbank RAMP_V, xosc_v IRAMP | 110 | 11 |
| cmp_p | cw_cmp_p | xbank CMP_P, xosc_p ICMP | 53 | 5 |
| cmp_v | cw_cmp_v | xbank CMP_V, xosc_v ICMP | 113 | 11 |
| cmp_out_p | cw_out_p | xosc_p OUT, xbuf_p IN | 38 | 4 |
| cmp_out_v | cw_out_v | xosc_v OUT, xbuf_v IN | 38 | 4 |
| EN | cw_en | xbank EN, xosc_p EN, xosc_v EN, xbuf_p EN, xbuf_v EN | 232 | 23 |
| VREF | cw_vref | xosc_p VREF, xosc_v VREF | 51 | 5 |

The supplies VDDA and VSSA are left out, because their wiring only adds capacitance to the rails. The outputs
OSC_P and OSC_V leave the top, and each bench loads them with its own replica of the logic's input.
