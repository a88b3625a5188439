* iselna_cascode
.subckt iselna_cascode b e c vcas vcc vss
* Q1, 20 emitters in four instances: Ropt is 50 ohm at 6 mA
xq1a mid b e vss npn13G2 Nx=5
xq1b mid b e vss npn13G2 Nx=5
xq1c mid b e vss npn13G2 Nx=5
xq1d mid b e vss npn13G2 Nx=5
* Q2 common base, same emitter count as Q1
xq2a c vcas mid vss npn13G2 Nx=5
xq2b c vcas mid vss npn13G2 Nx=5
xq2c c vcas mid vss npn13G2 Nx=5
xq2d c vcas mid vss npn13G2 Nx=5
* cascode base divider, vcas = 0.98 vcc at 0.1 mA
xrtop vcc vcas vss rppd w=2u l=2u
xrbot vcas vss vss rppd w=0.5u l=28u
xcvas vcas vss cap_cmim w=37u l=37u
* wire loads
xw1 mid vss cparasitic c=4f
xw2 c vss cparasitic c=6f
xw3 b vss cparasitic c=4f
xw4 e vss cparasitic c=4f
.ends iselna_cascode
