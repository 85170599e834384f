dc_ports = ["bias"]

source = "A test table: one npn13G2 base and its bypass MIM, 2 mA rms each."

[terminal.base]
pins = ["npn13G2.B"]
dc_ma = 0.017
rms_ma = 2.0
peak_ma = 2.8

[terminal.bypass]  # both plates
pins = ["cmim.plates"]
dc_ma = 0.0
rms_ma = 2.0
peak_ma = 2.8
