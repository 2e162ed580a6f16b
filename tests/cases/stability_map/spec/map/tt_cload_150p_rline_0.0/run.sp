flaramp loop: fixture
.control
if $out_pp_v gt 5e-4
end
.endc
