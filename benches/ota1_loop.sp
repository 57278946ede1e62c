* probe
.control
echo "gain_db = 1"
.endc
.end
