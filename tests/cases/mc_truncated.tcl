# Written by vddmin/mc.tcl.
set figures {failures 0 failing {} worst {state A output Y expected 0 level 0.000220557 distance 0.00073519 seed 3} spread {{state !A least 2.25e-5 median 3.29e-5 most 5.26e-5 distinct 5} {state A least 0.000519 median 0.000750 most 0.00104 distinct 5}} below 0 least {sta
