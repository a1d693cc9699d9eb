pub mod passives;
