[[spec]]
name = "dnl"
figure = "ramp.dnl_max_lsb"
max = 0.5
about = "Every corner: largest |DNL|"
