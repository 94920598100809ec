* garbled value
r1 a 0 1k
.control
op
echo "delay = 1.2.3e-11"
echo "width = 2.0e-6"
.endc
.end
