load pw_bias
select top cell
drc style drc(full)
drc check
drc catchup
puts "Magic DRC errors: [drc list count total]"
foreach {rule boxes} [drc listall why] {
    puts "[llength $boxes] $rule"
}
quit -noprompt
