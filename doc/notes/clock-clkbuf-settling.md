# Duty drift from the buffer's self-bias settling

A sweep that measured the first code 1.5 ns after start showed the ck duty cycle creeping by 2% over the following codes at ss. The AC-coupled first inverters were still settling to their own trip points. The phase sweep now waits 3 ns before the first code, after which the duty cycle stays within 0.01% from window to window.
