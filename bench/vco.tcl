set dir $env(SIGNOFF_DIR)
set f [open $dir/deck.sp w]
puts $f "* probe\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n.param mismatch=0\nvdd vdd 0 {vdd}\nva a 0 pulse(0 {vdd} 0 10p 10p 100p 200p)\nx1 a vdd 0 y terlok_outbuf\nc1 y 0 20f\n.tran 1p 1n\n.meas tran tp trig v(a) val=0.35 rise=2 targ v(y) val=0.35 fall=2\n.control\nrun\nrusage cputime\n.endc\n.end"
close $f
exec ngspice -b $dir/deck.sp > $dir/deck.log 2>@1
set log [read [open $dir/deck.log]]
regexp {tp\s+=\s+(\S+)} $log -> tp
puts "f_low_ghz = [expr {$tp*1e12}]"
