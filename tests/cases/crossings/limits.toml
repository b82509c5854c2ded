[[spec]]
name   = "sink_current"
figure = "sink.sink_ua"
min    = 13.5

[[spec]]
name    = "sink_stretch"
figure  = "sink.sink_ua"
min     = 14.5
stretch = true
