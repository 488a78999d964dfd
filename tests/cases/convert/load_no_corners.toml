[header]
format = 1
