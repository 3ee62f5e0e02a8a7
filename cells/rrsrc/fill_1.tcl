paint::begin fill_1 1
paint::rails
paint::core_implants
paint::body_labels 1.015
paint::finish {VGND VNB VPB VPWR} {CORE SPACER}
