pub mod passives;
pub mod phase_injector;
