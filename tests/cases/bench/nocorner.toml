# limits with no corner table
kind = "analog"
[[spec]]
name = "delay"
max = 500
