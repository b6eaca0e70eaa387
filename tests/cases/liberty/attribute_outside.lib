time_unit : "1ns" ;
library ("attribute_outside") {
}
