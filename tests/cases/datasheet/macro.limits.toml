kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "macro_settle"
about = "settling of the assembled macro"
figure = "whole.settle_us"
max = 60
unit = "us"
