set below 9
set at_limit 10
