# Three equal cells, one with its tie contacts listed right to left
[[cell]]
name = "zt_a"

[[cell]]
name = "zt_b"

[[cell]]
name = "zt_c"
[cell.layers]
Cont = [
  [1.12, -0.08, 1.28, 0.08], [0.16, -0.08, 0.32, 0.08], [0.64, -0.08, 0.8, 0.08],
  [1.12, 3.7, 1.28, 3.86], [0.16, 3.7, 0.32, 3.86], [0.64, 3.7, 0.8, 3.86],
]

[expect.values]
"row.height" = 3.78
"row.site" = "CoreSite"
"row.site_width" = 0.48
"rail.layer" = "Metal1"
"rail.width" = 0.44
"nwell.bottom" = 1.75
"nwell.top" = 4.17
"nwell.side" = 0.24
"psd.tie_bottom" = -0.18
"psd.tie_top" = 0.18
"psd.pmos_bottom" = 1.76
"psd.pmos_top" = 3.6
"psd.side" = 0.07
"activ.vss_tie_bottom" = -0.15
"activ.vss_tie_top" = 0.15
"activ.vdd_tie_bottom" = 3.63
"activ.vdd_tie_top" = 3.93
"contact.size" = 0.16
"contact.pitch" = 0.48
"contact.first_x" = 0.16
"contact.vss_y" = 0.0
"contact.vdd_y" = 3.78
"tracks.Metal1.direction" = "horizontal"
"tracks.Metal1.pitch" = 0.42
"tracks.Metal1.offset" = 0.0
"tracks.Metal2.direction" = "vertical"
"tracks.Metal2.pitch" = 0.48
"tracks.Metal2.offset" = 0.0
"tracks.Metal3.direction" = "horizontal"
"tracks.Metal3.pitch" = 0.42
"tracks.Metal3.offset" = 0.0
"vbias.layer" = "Metal2"
"vbias.y" = 1.89
"vbias.metal3_track_y" = 1.68
"vbias.on_track" = false
"vbias.metal3_tracks_nearest" = [1.68, 2.1]
"pins.pin" = [8, 2]
"pins.text" = [8, 25]
"pins.vss_label" = "VSS"
"pins.vdd_label" = "VDD"
