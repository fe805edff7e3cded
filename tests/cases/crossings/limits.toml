[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27

[[spec]]
name = "nf"
figure = "nf.nf_db"
max = 7

[[spec]]
name = "nf_stretch"
figure = "nf.nf_db"
max = 5.5
stretch = true

[[spec]]
name = "s11"
figure = "s11.s11_db"
max = -10

[[spec]]
name = "power"
figure = "trim.power_uw"
max = 760
corners = ["tt"]
