library (nokit) {
  cell (a) {
    area : 1;
    pin (A) {
      direction : input;
    
  }
}
