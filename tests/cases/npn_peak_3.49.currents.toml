source = "A test table: one npn13G2 of two emitters at a collector peak of 3.49 mA an emitter, DC and rms well inside."

[terminal.collector]
pins = ["npn13G2.C"]
dc_ma = 1.0
rms_ma = 1.5
peak_ma = 6.98
