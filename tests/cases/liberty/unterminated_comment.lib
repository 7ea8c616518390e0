library (nokit) {
  /* cell (a) {
    area : 1;
  }
}
