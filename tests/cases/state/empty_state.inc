* ------------------------------------------------------------------------
* empty_state.inc   State file that holds no state
* ------------------------------------------------------------------------

let state_found = 0
