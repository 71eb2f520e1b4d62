EESchema Schematic File Version 4
$Descr A4 11693 8268
$EndDescr
