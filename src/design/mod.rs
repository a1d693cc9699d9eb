pub mod phase_injector;
