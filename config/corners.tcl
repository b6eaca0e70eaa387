# name, process, supply (V), temperature (C), regime, source
set corners {
  tt_025C_1v80 {process tt vdd 1.8  temperature 25  regime strong source reference}
  tt_100C_1v80 {process tt vdd 1.8  temperature 100 regime strong source tt_025C_1v80}
  tt_n40C_1v80 {process tt vdd 1.8  temperature -40 regime strong source tt_025C_1v80}
  tt_025C_0v90 {process tt vdd 0.9  temperature 25  regime mixed  source reference}
  tt_125C_0v90 {process tt vdd 0.9  temperature 125 regime mixed  source tt_025C_0v90}
  tt_025C_0v45 {process tt vdd 0.45 temperature 25  regime weak   source reference}
  tt_n40C_0v60 {process tt vdd 0.6  temperature -40 regime weak   source tt_025C_0v45}
}

# corners that choose the stage model's form and anchor rule before any written corner is proven; each
# is scaled and fully proven, and never written
set selection_corners {
  tt_060C_1v80 {process tt vdd 1.8  temperature 60  regime strong source tt_025C_1v80 selection 1}
}

# devices whose fitted thresholds classify the corners, the hd cells' own pull-down and pull-up
set classify_devices {pulldown nfet_01v8 pullup pfet_01v8_hvt}

# corners the flow builds now
set built_corners {tt_025C_1v80 tt_100C_1v80 tt_n40C_1v80 tt_025C_0v90 tt_025C_0v45}
