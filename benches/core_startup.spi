* The start-up of the top level for benches/core_blocks.spi, with a zero-volt ammeter on each of
* its outputs (vka into node a, vkv into vout, vkp into pbias; bench only).
xsu   vdd vss kv ka kp sm stv vintor_startup
vkv   kv vout 0
vka   ka a 0
vkp   kp pbias 0
