# KEEP AGAIN AFTER THE SUPPLY CONNECTIONS
foreach instance $::kept_instances {
    $instance setDoNotTouch 1
}
