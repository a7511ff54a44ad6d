* vco_tune: a cut-down copy of the deck's sweep
.control
foreach point 1 2 3
  if $point = 1
    alterparam control=0.5
  end
  if $point = 2
    alterparam control=1.1
  end
  if $point = 3
    alterparam control=$vref_level
  end
end
.endc
