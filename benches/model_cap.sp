* SULMA model parameters: the loop's integrating capacitor as the core instantiates it
.include @HEADER@

XCloop top 0 cap_cmim @CAP@
Vtest top 0 DC @VCTRL@ AC 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let capacitance = -imag(i(vtest)) / (2 * pi * 1e6)
echo "capacitance = $&capacitance"
.endc
.end
