* on-time code table of the datasheet, from VIN and VREF only
* peak current 35 mA at VIN 1.5 V rising to 57 mA at 2.5 V, Ton = L Ipk / (VIN - VREF)
.param table_ipk = {35e-3 + 22e-3*(vin - 1.5)}
.param table_code = {max(1, min(63, floor(4.7e-6*table_ipk/(vin - vref)/10e-9 + 0.5) - 1))}
.param ton_b5 = {floor(table_code/32)}
.param ton_b4 = {floor(table_code/16) - 2*floor(table_code/32)}
.param ton_b3 = {floor(table_code/8) - 2*floor(table_code/16)}
.param ton_b2 = {floor(table_code/4) - 2*floor(table_code/8)}
.param ton_b1 = {floor(table_code/2) - 2*floor(table_code/4)}
.param ton_b0 = {table_code - 2*floor(table_code/2)}
