# Build test case: a layout script that prints the marker and writes nothing
puts "EBTAPER LAYOUT DONE ebtaper_nogds"
