library (nokit) {
  cell (a) {
    area : big;
  }
}
